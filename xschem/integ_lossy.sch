v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Lossy integrator: M9, M10 integrate V2 onto C2 across V1, R4 is the loss} -1960 -760 0 0 0.25 0.25 {}
T {M13, M14 cross-coupled over R3 cancel it; the amplitude loop steers their tail against a dummy pair} -1960 -730 0 0 0.25 0.25 {}
T {whose drains also land on V1, so the DC current into V1 never moves} -1960 -700 0 0 0.25 0.25 {}
T {Common-mode sense inputs CMA, CMB are tied to VCM one level up, so a bench can break the loop there} -1960 -670 0 0 0.25 0.25 {}
T {enable inverter} -250 272 0 0 0.2 0.2 {}
T {1 uA unit diode} -130 490 0 0 0.2 0.2 {}
T {pulls the bias off} 90 490 0 0 0.2 0.2 {}
T {in power-down} 90 508 0 0 0.2 0.2 {}
T {L 4 um for a lower output} 340 45 0 0 0.2 0.2 {}
T {conductance at V1, as M1} 340 63 0 0 0.2 0.2 {}
T {inverting} 740 45 0 0 0.2 0.2 {}
T {50 k, 1 um wide} 360 215 0 0 0.2 0.2 {}
T {series switch above the tail} 330 355 0 0 0.2 0.2 {}
T {6 units} 330 475 0 0 0.2 0.2 {}
T {6 units} 730 475 0 0 0.2 0.2 {}
T {negative conductance 1/(R3 + 2/gm13)} 1140 45 0 0 0.2 0.2 {}
T {W/L 40 keeps gm/Id up at the full tail} 1140 63 0 0 0.2 0.2 {}
T {45 k, 0.65 of R4} 1365 215 0 0 0.2 0.2 {}
T {with the losses: signal} 1365 233 0 0 0.2 0.2 {}
T {current about half} 1365 251 0 0 0.2 0.2 {}
T {the regulated tail} 1365 269 0 0 0.2 0.2 {}
T {4 x MN13, up to 10 units,} 1130 475 0 0 0.2 0.2 {}
T {about 13 uA with DIBL} 1130 493 0 0 0.2 0.2 {}
T {dummy pair, gates together on VCM, each on} 1890 45 0 1 0.2 0.2 {}
T {its own tail so that its drain is cascoded} 1890 63 0 1 0.2 0.2 {}
T {4 x MND, as M15} 1890 475 0 1 0.2 0.2 {}
T {R4 halves, 37.5 k each: a loss near the integrator gm,} 2100 -360 0 1 0.2 0.2 {}
T {so the start-up tail gives 0.5 e-folds a cycle} 2100 -342 0 1 0.2 0.2 {}
T {midpoint gives the common mode} 2290 -200 0 0 0.2 0.2 {}
T {bleeder under VBL: half of the pair tail and the steered tail,} 2380 -530 0 0 0.2 0.2 {}
T {so the gates on VBL stay small against the loop's crossover} 2380 -512 0 0 0.2 0.2 {}
T {fixed half from PB,} 2200 -620 0 0 0.2 0.2 {}
T {L 4 um for low gds} 2200 -602 0 0 0.2 0.2 {}
T {C2 in two antiparallel} 3060 -90 0 0 0.2 0.2 {}
T {halves, 6.4 pF each} 3060 -72 0 0 0.2 0.2 {}
T {2.5 uA steered tail, W/L 4} -1700 -470 0 1 0.2 0.2 {}
T {so it stays saturated at 1.08 V} -1700 -452 0 1 0.2 0.2 {}
T {steering pair, W/L 2: full steer in about 0.25 V,} -1860 -130 0 0 0.2 0.2 {}
T {which keeps the loop gain alike over temperature} -1860 -112 0 0 0.2 0.2 {}
T {2.5 units to the PMOS side} -1070 480 0 0 0.2 0.2 {}
T {1 uA into the reference diode} -850 -470 0 0 0.2 0.2 {}
T {VSTR, the steering reference: W/L 0.5 puts it at 0.30 to 0.38 V,} -850 480 0 0 0.2 0.2 {}
T {so that the steering source MPS keeps 0.12 V or more} -850 498 0 0 0.2 0.2 {}
T {at 1.08 V, -40 C once VCTL passes VSTR} -850 516 0 0 0.2 0.2 {}
N -1960 -560 -1600 -560 {lab=VDD}
N -1600 -560 -1520 -560 {lab=VDD}
N -1520 -560 -1100 -560 {lab=VDD}
N -1100 -560 -1040 -560 {lab=VDD}
N -1040 -560 -880 -560 {lab=VDD}
N -880 -560 -820 -560 {lab=VDD}
N -820 -560 -360 -560 {lab=VDD}
N -360 -560 2520 -560 {lab=VDD}
N 2520 -560 2600 -560 {lab=VDD}
N 2600 -560 2700 -560 {lab=VDD}
N 2700 -560 2800 -560 {lab=VDD}
N 2800 -560 2880 -560 {lab=VDD}
N -1960 540 -1840 540 {lab=VSS}
N -1840 540 -1780 540 {lab=VSS}
N -1780 540 -1680 540 {lab=VSS}
N -1680 540 -1620 540 {lab=VSS}
N -1620 540 -1480 540 {lab=VSS}
N -1480 540 -1420 540 {lab=VSS}
N -1420 540 -1340 540 {lab=VSS}
N -1340 540 -1280 540 {lab=VSS}
N -1280 540 -1100 540 {lab=VSS}
N -1100 540 -1040 540 {lab=VSS}
N -1040 540 -880 540 {lab=VSS}
N -880 540 -820 540 {lab=VSS}
N -820 540 -360 540 {lab=VSS}
N -360 540 -280 540 {lab=VSS}
N -280 540 -140 540 {lab=VSS}
N -140 540 -80 540 {lab=VSS}
N -80 540 80 540 {lab=VSS}
N 80 540 140 540 {lab=VSS}
N 140 540 320 540 {lab=VSS}
N 320 540 400 540 {lab=VSS}
N 400 540 720 540 {lab=VSS}
N 720 540 800 540 {lab=VSS}
N 800 540 1120 540 {lab=VSS}
N 1120 540 1200 540 {lab=VSS}
N 1200 540 1520 540 {lab=VSS}
N 1520 540 1600 540 {lab=VSS}
N 1600 540 1840 540 {lab=VSS}
N 1840 540 1920 540 {lab=VSS}
N 1920 540 2320 540 {lab=VSS}
N 2320 540 2400 540 {lab=VSS}
N -1480 -380 -1340 -380 {lab=PB}
N -1340 -380 -1200 -380 {lab=PB}
N -1200 -380 -1140 -380 {lab=PB}
N -1200 -380 -1200 -330 {lab=PB}
N -1200 -330 -1100 -330 {lab=PB}
N -1100 -350 -1100 -330 {lab=PB}
N -1100 -330 -1100 400 {lab=PB}
N -1520 -350 -1520 -280 {lab=PT}
N -1680 -230 -1680 -280 {lab=PT}
N -1680 -280 -1600 -280 {lab=PT}
N -1600 -280 -1520 -280 {lab=PT}
N -1520 -280 -1360 -280 {lab=PT}
N -1360 -280 -1360 -230 {lab=PT}
N -1900 -200 -1720 -200 {lab=VCTL}
N -1320 -200 -880 -200 {lab=VSTR}
N -880 -120 -760 -120 {lab=VSTR}
N -880 -350 -880 -200 {lab=VSTR}
N -880 -200 -880 -120 {lab=VSTR}
N -880 -120 -880 120 {lab=VSTR}
N -880 120 -880 370 {lab=VSTR}
N -880 370 -880 400 {lab=VSTR}
N -920 430 -940 430 {lab=VSTR}
N -940 430 -940 370 {lab=VSTR}
N -940 370 -880 370 {lab=VSTR}
N -1520 -410 -1520 -560 {lab=VDD}
N -1100 -410 -1100 -560 {lab=VDD}
N -880 -410 -880 -560 {lab=VDD}
N -1520 -380 -1600 -380 {lab=VDD}
N -1600 -380 -1600 -560 {lab=VDD}
N -1100 -380 -1040 -380 {lab=VDD}
N -1040 -380 -1040 -560 {lab=VDD}
N -880 -380 -820 -380 {lab=VDD}
N -820 -380 -820 -560 {lab=VDD}
N -1680 -200 -1620 -200 {lab=VDD}
N -1360 -200 -1420 -200 {lab=VDD}
N -1680 -170 -1680 340 {lab=N13}
N -1680 340 -1680 370 {lab=N13}
N -1680 370 -1680 400 {lab=N13}
N -1720 430 -1740 430 {lab=N13}
N -1740 430 -1740 370 {lab=N13}
N -1740 370 -1680 370 {lab=N13}
N -1840 400 -1840 340 {lab=N13}
N -1840 340 -1780 340 {lab=N13}
N -1780 340 -1680 340 {lab=N13}
N -1360 -170 -1360 340 {lab=ND}
N -1360 340 -1280 340 {lab=ND}
N -1280 340 -1280 370 {lab=ND}
N -1280 370 -1280 400 {lab=ND}
N -1240 430 -1220 430 {lab=ND}
N -1220 430 -1220 370 {lab=ND}
N -1220 370 -1280 370 {lab=ND}
N -1480 400 -1480 340 {lab=ND}
N -1480 340 -1400 340 {lab=ND}
N -1400 340 -1360 340 {lab=ND}
N -1840 460 -1840 540 {lab=VSS}
N -1680 460 -1680 540 {lab=VSS}
N -1480 460 -1480 540 {lab=VSS}
N -1280 460 -1280 540 {lab=VSS}
N -1100 460 -1100 540 {lab=VSS}
N -880 460 -880 540 {lab=VSS}
N -1840 430 -1780 430 {lab=VSS}
N -1780 430 -1780 540 {lab=VSS}
N -1680 430 -1620 430 {lab=VSS}
N -1620 430 -1620 540 {lab=VSS}
N -1480 430 -1420 430 {lab=VSS}
N -1420 430 -1420 540 {lab=VSS}
N -1100 430 -1040 430 {lab=VSS}
N -1040 430 -1040 540 {lab=VSS}
N -880 430 -820 430 {lab=VSS}
N -820 430 -820 540 {lab=VSS}
N -1280 430 -1340 430 {lab=VSS}
N -1340 430 -1340 540 {lab=VSS}
N -500 260 -420 260 {lab=EN}
N -400 200 -420 200 {lab=EN}
N -420 200 -420 260 {lab=EN}
N -420 260 -420 320 {lab=EN}
N -420 320 -400 320 {lab=EN}
N -360 230 -360 260 {lab=ENB}
N -360 260 -360 290 {lab=ENB}
N -360 260 -260 260 {lab=ENB}
N -360 170 -360 150 {lab=VDD}
N -360 150 -360 -560 {lab=VDD}
N -360 350 -360 540 {lab=VSS}
N -360 200 -300 200 {lab=VDD}
N -300 200 -300 150 {lab=VDD}
N -300 150 -360 150 {lab=VDD}
N -360 320 -280 320 {lab=VSS}
N -280 320 -280 540 {lab=VSS}
N -220 380 -200 380 {lab=IB}
N -200 380 -140 380 {lab=IB}
N -140 380 80 380 {lab=IB}
N 80 380 80 410 {lab=IB}
N -140 380 -140 410 {lab=IB}
N -180 440 -200 440 {lab=IB}
N -200 440 -200 380 {lab=IB}
N -260 260 20 260 {lab=ENB}
N 20 260 20 440 {lab=ENB}
N 20 440 40 440 {lab=ENB}
N -140 470 -140 540 {lab=VSS}
N 80 470 80 540 {lab=VSS}
N -140 440 -80 440 {lab=VSS}
N -80 440 -80 540 {lab=VSS}
N 80 440 140 440 {lab=VSS}
N 140 440 140 540 {lab=VSS}
N 120 0 280 0 {lab=V2A}
N 120 120 640 120 {lab=V2B}
N 640 120 640 0 {lab=V2B}
N 640 0 680 0 {lab=V2B}
N 320 30 320 80 {lab=S2A}
N 320 80 320 200 {lab=S2A}
N 320 200 320 280 {lab=S2A}
N 320 340 320 370 {lab=T11}
N 320 370 320 400 {lab=T11}
N 320 460 320 540 {lab=VSS}
N 320 0 400 0 {lab=VSS}
N 320 310 400 310 {lab=VSS}
N 320 430 400 430 {lab=VSS}
N 400 430 400 540 {lab=VSS}
N 720 30 720 80 {lab=S2B}
N 720 80 720 200 {lab=S2B}
N 720 200 720 280 {lab=S2B}
N 720 340 720 370 {lab=T12}
N 720 370 720 400 {lab=T12}
N 720 460 720 540 {lab=VSS}
N 720 0 800 0 {lab=VSS}
N 720 310 800 310 {lab=VSS}
N 720 430 800 430 {lab=VSS}
N 800 430 800 540 {lab=VSS}
N 1120 30 1120 80 {lab=S3A}
N 1120 80 1120 200 {lab=S3A}
N 1120 200 1120 280 {lab=S3A}
N 1120 340 1120 370 {lab=T15}
N 1120 370 1120 400 {lab=T15}
N 1120 460 1120 540 {lab=VSS}
N 1120 0 1200 0 {lab=VSS}
N 1120 310 1200 310 {lab=VSS}
N 1120 430 1200 430 {lab=VSS}
N 1200 430 1200 540 {lab=VSS}
N 1520 30 1520 80 {lab=S3B}
N 1520 80 1520 200 {lab=S3B}
N 1520 200 1520 280 {lab=S3B}
N 1520 340 1520 370 {lab=T16}
N 1520 370 1520 400 {lab=T16}
N 1520 460 1520 540 {lab=VSS}
N 1520 0 1600 0 {lab=VSS}
N 1520 310 1600 310 {lab=VSS}
N 1520 430 1600 430 {lab=VSS}
N 1600 430 1600 540 {lab=VSS}
N 320 200 490 200 {lab=S2A}
N 550 200 720 200 {lab=S2B}
N 1120 200 1290 200 {lab=S3A}
N 1350 200 1520 200 {lab=S3B}
N 1920 30 1920 80 {lab=SDA}
N 1920 80 1920 280 {lab=SDA}
N 1920 340 1920 370 {lab=TDA}
N 1920 370 1920 400 {lab=TDA}
N 1920 460 1920 540 {lab=VSS}
N 1920 310 1840 310 {lab=VSS}
N 1920 430 1840 430 {lab=VSS}
N 1840 430 1840 540 {lab=VSS}
N 2320 30 2320 80 {lab=SDB}
N 2320 80 2320 280 {lab=SDB}
N 2320 340 2320 370 {lab=TDB}
N 2320 370 2320 400 {lab=TDB}
N 2320 460 2320 540 {lab=VSS}
N 2320 310 2400 310 {lab=VSS}
N 2320 430 2400 430 {lab=VSS}
N 2400 430 2400 540 {lab=VSS}
N 1920 0 1840 0 {lab=VSS}
N 2320 0 2400 0 {lab=VSS}
N 320 -30 320 -300 {lab=V1A}
N 720 -30 720 -120 {lab=V1B}
N 1080 0 1040 0 {lab=V1A}
N 1040 0 1040 -300 {lab=V1A}
N 1120 -30 1120 -120 {lab=V1B}
N 1480 0 1440 0 {lab=V1B}
N 1440 0 1440 -120 {lab=V1B}
N 1520 -30 1520 -300 {lab=V1A}
N 1920 -30 1920 -300 {lab=V1A}
N 2320 -30 2320 -120 {lab=V1B}
N 320 -300 1040 -300 {lab=V1A}
N 1040 -300 1520 -300 {lab=V1A}
N 1520 -300 1920 -300 {lab=V1A}
N 1920 -300 2120 -300 {lab=V1A}
N 2120 -300 2520 -300 {lab=V1A}
N 2520 -300 2620 -300 {lab=V1A}
N 2620 -300 3080 -300 {lab=V1A}
N 3080 -300 3260 -300 {lab=V1A}
N 3260 -300 3440 -300 {lab=V1A}
N 720 -120 1120 -120 {lab=V1B}
N 1120 -120 1440 -120 {lab=V1B}
N 1440 -120 2120 -120 {lab=V1B}
N 2120 -120 2320 -120 {lab=V1B}
N 2320 -120 2780 -120 {lab=V1B}
N 2780 -120 2880 -120 {lab=V1B}
N 2880 -120 3080 -120 {lab=V1B}
N 3080 -120 3260 -120 {lab=V1B}
N 3260 -120 3440 -120 {lab=V1B}
N 2120 -300 2120 -280 {lab=V1A}
N 2120 -160 2120 -120 {lab=V1B}
N 2120 -220 2260 -220 {lab=VCM}
N 2260 -220 2300 -220 {lab=VCM}
N 1960 0 2260 0 {lab=VCM}
N 2260 0 2280 0 {lab=VCM}
N 2260 -220 2260 0 {lab=VCM}
N 2520 -400 2520 -300 {lab=V1A}
N 2620 -430 2620 -300 {lab=V1A}
N 2780 -430 2780 -120 {lab=V1B}
N 2880 -400 2880 -120 {lab=V1B}
N 2520 -460 2520 -560 {lab=VDD}
N 2880 -460 2880 -560 {lab=VDD}
N 2700 -490 2700 -560 {lab=VDD}
N 2520 -430 2600 -430 {lab=VDD}
N 2600 -430 2600 -560 {lab=VDD}
N 2880 -430 2800 -430 {lab=VDD}
N 2800 -430 2800 -560 {lab=VDD}
N 3080 -240 3080 -300 {lab=V1A}
N 3080 -180 3080 -120 {lab=V1B}
N 3260 -240 3260 -300 {lab=V1A}
N 3260 -180 3260 -120 {lab=V1B}
N 2960 320 3060 320 {lab=CMA}
N 2960 340 3060 340 {lab=CMB}
C {iopin.sym} -1960 -560 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1960 540 0 1 {name=p2 lab=VSS}
C {ipin.sym} -500 260 0 0 {name=p3 lab=EN}
C {ipin.sym} -220 380 0 0 {name=p4 lab=IB}
C {iopin.sym} 3440 -300 0 0 {name=p5 lab=V1A}
C {iopin.sym} 3440 -120 0 0 {name=p6 lab=V1B}
C {ipin.sym} 120 0 0 0 {name=p7 lab=V2A}
C {ipin.sym} 120 120 0 0 {name=p8 lab=V2B}
C {ipin.sym} -1900 -200 0 0 {name=p9 lab=VCTL}
C {opin.sym} -760 -120 0 0 {name=p10 lab=VSTR}
C {opin.sym} 2300 -220 0 0 {name=p11 lab=VCM}
C {ipin.sym} 2960 320 0 0 {name=pcma lab=CMA}
C {ipin.sym} 2960 340 0 0 {name=pcmb lab=CMB}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 200 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 320 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 440 0 0 {name=MB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 440 0 0 {name=MBD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M9 l=4u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M10 l=4u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 520 200 3 0 {name=R2 w=1e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 310 0 0 {name=SW11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 310 0 0 {name=SW12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 430 0 0 {name=M11 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 430 0 0 {name=M12 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M13 l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M14 l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1320 200 3 0 {name=R3 w=1e-6 l=173e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 310 0 0 {name=SW15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 310 0 0 {name=SW16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 430 0 0 {name=M15 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 430 0 0 {name=M16 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 0 0 1 {name=MD1 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MD2 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 310 0 1 {name=SWDA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 310 0 0 {name=SWDB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 430 0 1 {name=MDTA l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 430 0 0 {name=MDTB l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2120 -250 0 1 {name=R4A w=1e-6 l=144e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2120 -190 0 1 {name=R4B w=1e-6 l=144e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -430 0 0 {name=MX3 l=2u w=10.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {load_xc.sym} 2700 -430 0 0 {name=XL}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -430 0 1 {name=MX4 l=2u w=10.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3080 -210 0 0 {name=C2A model=cap_cmim w=65.5e-6 l=65.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3260 -210 2 1 {name=C2B model=cap_cmim w=65.5e-6 l=65.5e-6 m=1 spiceprefix=X}
C {cm_loop.sym} 3140 300 0 0 {name=XCM}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -200 0 0 {name=MS1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -380 0 1 {name=MPS l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1340 -200 0 1 {name=MS2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1120 -380 0 0 {name=MPB l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -380 0 0 {name=MSTP l=4u w=6.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1860 430 0 0 {name=MN13D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 430 0 0 {name=MN13 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 430 0 0 {name=MNDD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1260 430 0 1 {name=MND l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 430 0 0 {name=MPBN l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 430 0 0 {name=MST l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -1340 -380 0 0 {name=l1 lab=PB}
C {lab_wire.sym} -1600 -280 0 0 {name=l2 lab=PT}
C {lab_pin.sym} -920 -380 0 0 {name=l3 lab=PB}
C {lab_pin.sym} -1140 430 0 0 {name=l4 lab=IB}
C {lab_pin.sym} -1620 -200 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -1420 -200 0 0 {name=l6 lab=VDD}
C {lab_wire.sym} -1780 340 0 0 {name=l7 lab=N13}
C {lab_wire.sym} -1400 340 0 0 {name=l8 lab=ND}
C {lab_pin.sym} -1880 430 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} -1520 430 0 0 {name=l10 lab=ENB}
C {lab_wire.sym} -880 120 0 0 {name=l11 lab=VSTR}
C {lab_wire.sym} -260 260 0 0 {name=l12 lab=ENB}
C {lab_wire.sym} 320 370 0 0 {name=l13 lab=T11}
C {lab_pin.sym} 280 310 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 280 430 0 0 {name=l15 lab=IB}
C {lab_pin.sym} 400 0 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 400 310 0 1 {name=l17 lab=VSS}
C {lab_wire.sym} 720 370 0 0 {name=l18 lab=T12}
C {lab_pin.sym} 680 310 0 0 {name=l19 lab=EN}
C {lab_pin.sym} 680 430 0 0 {name=l20 lab=IB}
C {lab_pin.sym} 800 0 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 800 310 0 1 {name=l22 lab=VSS}
C {lab_wire.sym} 1120 370 0 0 {name=l23 lab=T15}
C {lab_pin.sym} 1080 310 0 0 {name=l24 lab=EN}
C {lab_pin.sym} 1080 430 0 0 {name=l25 lab=N13}
C {lab_pin.sym} 1200 0 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1200 310 0 1 {name=l27 lab=VSS}
C {lab_wire.sym} 1520 370 0 0 {name=l28 lab=T16}
C {lab_pin.sym} 1480 310 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 1480 430 0 0 {name=l30 lab=N13}
C {lab_pin.sym} 1600 0 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1600 310 0 1 {name=l32 lab=VSS}
C {lab_wire.sym} 320 80 0 0 {name=l33 lab=S2A}
C {lab_wire.sym} 720 80 0 0 {name=l34 lab=S2B}
C {lab_wire.sym} 1120 80 0 0 {name=l35 lab=S3A}
C {lab_wire.sym} 1520 80 0 0 {name=l36 lab=S3B}
C {lab_wire.sym} 1920 80 0 0 {name=l37 lab=SDA}
C {lab_wire.sym} 1920 370 0 0 {name=l38 lab=TDA}
C {lab_pin.sym} 1960 310 0 1 {name=l39 lab=EN}
C {lab_pin.sym} 1960 430 0 1 {name=l40 lab=ND}
C {lab_pin.sym} 1840 310 0 0 {name=l41 lab=VSS}
C {lab_wire.sym} 2320 80 0 0 {name=l42 lab=SDB}
C {lab_wire.sym} 2320 370 0 0 {name=l43 lab=TDB}
C {lab_pin.sym} 2280 310 0 0 {name=l44 lab=EN}
C {lab_pin.sym} 2280 430 0 0 {name=l45 lab=ND}
C {lab_pin.sym} 2400 310 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1840 0 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2400 0 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 2480 -430 0 0 {name=l49 lab=VBL}
C {lab_pin.sym} 2920 -430 0 1 {name=l50 lab=VBL}
C {lab_pin.sym} 3060 240 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 3060 260 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 3060 280 0 0 {name=l53 lab=EN}
C {lab_pin.sym} 3060 300 0 0 {name=l54 lab=IB}
C {lab_pin.sym} 3060 360 0 0 {name=l55 lab=VBL}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -430 0 0 {name=MXF3 l=4u w=50u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 -430 0 0 {name=l56 lab=PB}
C {lab_pin.sym} 2280 -460 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2280 -430 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 2280 -400 0 1 {name=l59 lab=V1A}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -430 0 1 {name=MXF4 l=4u w=50u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 -430 0 1 {name=l60 lab=PB}
C {lab_pin.sym} 3120 -460 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 3120 -430 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 3120 -400 0 0 {name=l63 lab=V1B}
