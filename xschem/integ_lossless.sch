v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Lossless integrator: degenerated pair M1, M2 turns V1 into a current that C1 integrates across V2} -480 -640 0 0 0.25 0.25 {}
T {Gm = 1/(R1 + 2/gm), with gm near 10/R1 from the constant-gm unit} -480 -610 0 0 0.25 0.25 {}
T {Common-mode sense inputs CMA, CMB are tied to the outputs one level up, so a bench can break the loop there} -480 -580 0 0 0.25 0.25 {}
T {enable inverter} -250 272 0 0 0.2 0.2 {}
T {1 uA unit diode} -130 490 0 0 0.2 0.2 {}
T {pulls the bias off} 90 490 0 0 0.2 0.2 {}
T {in power-down} 90 508 0 0 0.2 0.2 {}
T {27 k with CG: lag that} 100 -90 0 1 0.2 0.2 {}
T {cancels the loss of V2} 100 -72 0 1 0.2 0.2 {}
T {0.68 pF: with the gates of M1, M2} 35 10 0 1 0.2 0.2 {}
T {the lag centres the phase error} 35 28 0 1 0.2 0.2 {}
T {over the corners} 35 46 0 1 0.2 0.2 {}
T {L 4 um for a lower output conductance at V2} 340 45 0 0 0.2 0.2 {}
T {W/L 20 near weak inversion at 7 uA} 340 63 0 0 0.2 0.2 {}
T {drains crossed: non-inverting} 740 45 0 0 0.2 0.2 {}
T {50 k, 1 um wide} 360 215 0 0 0.2 0.2 {}
T {series switch above the tail} 330 355 0 0 0.2 0.2 {}
T {6 units} 330 475 0 0 0.2 0.2 {}
T {6 units} 730 475 0 0 0.2 0.2 {}
T {bleeder, carries the} 760 -420 0 0 0.2 0.2 {}
T {tail less the load} 760 -402 0 0 0.2 0.2 {}
T {6.5/2 of MPD: the sense pairs sit} 1360 -420 0 0 0.2 0.2 {}
T {at balance with the tails at their Vds} 1360 -402 0 0 0.2 0.2 {}
T {C1 in two antiparallel} 1440 -90 0 0 0.2 0.2 {}
T {halves, 7.0 pF each} 1440 -72 0 0 0.2 0.2 {}
T {halves balance the} 1600 -90 0 0 0.2 0.2 {}
T {bottom-plate parasitic} 1600 -72 0 0 0.2 0.2 {}
N -480 -460 -360 -460 {lab=VDD}
N -360 -460 920 -460 {lab=VDD}
N 920 -460 1000 -460 {lab=VDD}
N 1000 -460 1100 -460 {lab=VDD}
N 1100 -460 1200 -460 {lab=VDD}
N 1200 -460 1280 -460 {lab=VDD}
N -480 540 -360 540 {lab=VSS}
N -360 540 -280 540 {lab=VSS}
N -280 540 -140 540 {lab=VSS}
N -140 540 -80 540 {lab=VSS}
N -80 540 80 540 {lab=VSS}
N 80 540 140 540 {lab=VSS}
N 140 540 320 540 {lab=VSS}
N 320 540 400 540 {lab=VSS}
N 400 540 720 540 {lab=VSS}
N 720 540 800 540 {lab=VSS}
N -480 260 -420 260 {lab=EN}
N -400 200 -420 200 {lab=EN}
N -420 200 -420 260 {lab=EN}
N -420 260 -420 320 {lab=EN}
N -420 320 -400 320 {lab=EN}
N -360 230 -360 260 {lab=ENB}
N -360 260 -360 290 {lab=ENB}
N -360 260 -260 260 {lab=ENB}
N -360 170 -360 150 {lab=VDD}
N -360 150 -360 -460 {lab=VDD}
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
N -40 -120 120 -120 {lab=V1A}
N 120 -120 120 -90 {lab=V1A}
N 120 -30 120 0 {lab=G1A}
N 120 0 200 0 {lab=G1A}
N 200 0 280 0 {lab=G1A}
N 120 60 120 120 {lab=G1B}
N 120 120 120 150 {lab=G1B}
N 120 120 200 120 {lab=G1B}
N 200 120 640 120 {lab=G1B}
N 640 120 640 0 {lab=G1B}
N 640 0 680 0 {lab=G1B}
N 120 210 120 240 {lab=V1B}
N 120 240 -40 240 {lab=V1B}
N 320 30 320 80 {lab=S1A}
N 320 80 320 200 {lab=S1A}
N 320 200 320 280 {lab=S1A}
N 320 340 320 370 {lab=T3}
N 320 370 320 400 {lab=T3}
N 320 460 320 540 {lab=VSS}
N 320 0 400 0 {lab=VSS}
N 320 310 400 310 {lab=VSS}
N 320 430 400 430 {lab=VSS}
N 400 430 400 540 {lab=VSS}
N 720 30 720 80 {lab=S1B}
N 720 80 720 200 {lab=S1B}
N 720 200 720 280 {lab=S1B}
N 720 340 720 370 {lab=T4}
N 720 370 720 400 {lab=T4}
N 720 460 720 540 {lab=VSS}
N 720 0 800 0 {lab=VSS}
N 720 310 800 310 {lab=VSS}
N 720 430 800 430 {lab=VSS}
N 800 430 800 540 {lab=VSS}
N 320 200 490 200 {lab=S1A}
N 550 200 720 200 {lab=S1B}
N 320 -30 320 -120 {lab=V2B}
N 720 -30 720 -240 {lab=V2A}
N 320 -120 1180 -120 {lab=V2B}
N 1180 -120 1280 -120 {lab=V2B}
N 1280 -120 1460 -120 {lab=V2B}
N 1460 -120 1640 -120 {lab=V2B}
N 1640 -120 1800 -120 {lab=V2B}
N 720 -240 920 -240 {lab=V2A}
N 920 -240 1020 -240 {lab=V2A}
N 1020 -240 1460 -240 {lab=V2A}
N 1460 -240 1640 -240 {lab=V2A}
N 1640 -240 1800 -240 {lab=V2A}
N 1460 -210 1460 -240 {lab=V2A}
N 1460 -150 1460 -120 {lab=V2B}
N 1640 -210 1640 -240 {lab=V2A}
N 1640 -150 1640 -120 {lab=V2B}
N 920 -300 920 -240 {lab=V2A}
N 1020 -330 1020 -240 {lab=V2A}
N 1180 -330 1180 -120 {lab=V2B}
N 1280 -300 1280 -120 {lab=V2B}
N 920 -360 920 -460 {lab=VDD}
N 1280 -360 1280 -460 {lab=VDD}
N 1100 -390 1100 -460 {lab=VDD}
N 920 -330 1000 -330 {lab=VDD}
N 1000 -330 1000 -460 {lab=VDD}
N 1280 -330 1200 -330 {lab=VDD}
N 1200 -330 1200 -460 {lab=VDD}
N 1320 320 1420 320 {lab=CMA}
N 1320 340 1420 340 {lab=CMB}
C {iopin.sym} -480 -460 0 1 {name=p1 lab=VDD}
C {iopin.sym} -480 540 0 1 {name=p2 lab=VSS}
C {ipin.sym} -480 260 0 0 {name=p3 lab=EN}
C {ipin.sym} -220 380 0 0 {name=p4 lab=IB}
C {ipin.sym} -40 -120 0 0 {name=p5 lab=V1A}
C {ipin.sym} -40 240 0 0 {name=p6 lab=V1B}
C {iopin.sym} 1800 -240 0 0 {name=p7 lab=V2A}
C {iopin.sym} 1800 -120 0 0 {name=p8 lab=V2B}
C {ipin.sym} 1320 320 0 0 {name=pcma lab=CMA}
C {ipin.sym} 1320 340 0 0 {name=pcmb lab=CMB}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 200 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 320 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 440 0 0 {name=MB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 440 0 0 {name=MBD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 120 -60 0 0 {name=RGA w=1e-6 l=104e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 120 30 0 0 {name=CG model=cap_cmim w=21.3e-6 l=21.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 120 180 2 1 {name=RGB w=1e-6 l=104e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=4u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2 l=4u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 520 200 3 0 {name=R1 w=1e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 310 0 0 {name=SW3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 310 0 0 {name=SW4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 430 0 0 {name=M3 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 430 0 0 {name=M4 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -330 0 0 {name=MX1 l=2u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {load_xc.sym} 1100 -330 0 0 {name=XL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -330 0 1 {name=MX2 l=2u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1460 -180 0 0 {name=C1A model=cap_cmim w=68.1e-6 l=68.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1640 -180 2 1 {name=C1B model=cap_cmim w=68.1e-6 l=68.1e-6 m=1 spiceprefix=X}
C {cm_loop.sym} 1500 300 0 0 {name=XCM}
C {lab_wire.sym} -260 260 0 0 {name=l1 lab=ENB}
C {lab_wire.sym} 200 0 0 0 {name=l2 lab=G1A}
C {lab_wire.sym} 200 120 0 0 {name=l3 lab=G1B}
C {lab_wire.sym} 320 370 0 0 {name=l4 lab=T3}
C {lab_pin.sym} 280 310 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 280 430 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 400 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 400 310 0 1 {name=l8 lab=VSS}
C {lab_wire.sym} 720 370 0 0 {name=l9 lab=T4}
C {lab_pin.sym} 680 310 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 680 430 0 0 {name=l11 lab=IB}
C {lab_pin.sym} 800 0 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 800 310 0 1 {name=l13 lab=VSS}
C {lab_wire.sym} 320 80 0 0 {name=l14 lab=S1A}
C {lab_wire.sym} 720 80 0 0 {name=l15 lab=S1B}
C {lab_pin.sym} 880 -330 0 0 {name=l16 lab=VBL}
C {lab_pin.sym} 1320 -330 0 1 {name=l17 lab=VBL}
C {lab_pin.sym} 1420 240 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1420 260 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1420 280 0 0 {name=l20 lab=EN}
C {lab_pin.sym} 1420 300 0 0 {name=l21 lab=IB}
C {lab_pin.sym} 1420 360 0 0 {name=l22 lab=VBL}
