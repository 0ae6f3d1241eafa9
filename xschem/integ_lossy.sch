v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Common-mode sense inputs CMA, CMB are tied to the outputs one level up, so a bench can break the loop there} -60 -440 0 0 0.2 0.2 {}
T {Lossy integrator: M9, M10 integrate V2 onto C2 across V1, R4 is the loss} -60 -400 0 0 0.2 0.2 {}
T {M13, M14 cross-coupled over R3 cancel it; the amplitude loop steers their tail against a dummy pair} -60 -370 0 0 0.2 0.2 {}
T {whose drains also land on V1, so the DC current into V1 never moves} -60 -340 0 0 0.2 0.2 {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=IB}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=V1A}
C {iopin.sym} -400 -480 0 0 {name=p6 lab=V1B}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=V2A}
C {ipin.sym} -400 -440 0 0 {name=p8 lab=V2B}
C {ipin.sym} -400 -420 0 0 {name=p9 lab=VCTL}
C {opin.sym} -400 -400 0 0 {name=p10 lab=VSTR}
C {opin.sym} -400 -380 0 0 {name=p11 lab=VCM}
C {ipin.sym} -400 -360 0 0 {name=pcma lab=CMA}
C {ipin.sym} -400 -340 0 0 {name=pcmb lab=CMB}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 30 0 0 {name=l12 lab=ENB}
C {lab_pin.sym} -180 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -220 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} -180 0 0 0 {name=l15 lab=VDD}
T {enable inverter} -160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l16 lab=ENB}
C {lab_pin.sym} -180 230 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} -220 200 0 0 {name=l18 lab=EN}
C {lab_pin.sym} -180 200 0 0 {name=l19 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=MB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 370 0 0 {name=l20 lab=IB}
C {lab_pin.sym} -180 430 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} -220 400 0 0 {name=l22 lab=IB}
C {lab_pin.sym} -180 400 0 0 {name=l23 lab=VSS}
T {1 uA unit diode} -160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 600 0 0 {name=MBD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 570 0 0 {name=l24 lab=IB}
C {lab_pin.sym} -180 630 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} -220 600 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} -180 600 0 0 {name=l27 lab=VSS}
T {pulls the bias off in power-down} -160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M9 l=4u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l28 lab=V1A}
C {lab_pin.sym} 20 30 0 0 {name=l29 lab=S2A}
C {lab_pin.sym} -20 0 0 0 {name=l30 lab=V2A}
C {lab_pin.sym} 20 0 0 0 {name=l31 lab=VSS}
T {L 4 um for a lower output conductance at V1, as M1} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M10 l=4u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l32 lab=V1B}
C {lab_pin.sym} 220 30 0 0 {name=l33 lab=S2B}
C {lab_pin.sym} 180 0 0 0 {name=l34 lab=V2B}
C {lab_pin.sym} 220 0 0 0 {name=l35 lab=VSS}
T {inverting} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=1e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l36 lab=S2A}
C {lab_pin.sym} 400 30 0 0 {name=l37 lab=S2B}
T {50 k, 1 um wide} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=SW11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l38 lab=S2A}
C {lab_pin.sym} 20 230 0 0 {name=l39 lab=T11}
C {lab_pin.sym} -20 200 0 0 {name=l40 lab=EN}
C {lab_pin.sym} 20 200 0 0 {name=l41 lab=VSS}
T {series switch above the tail} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=SW12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l42 lab=S2B}
C {lab_pin.sym} 220 230 0 0 {name=l43 lab=T12}
C {lab_pin.sym} 180 200 0 0 {name=l44 lab=EN}
C {lab_pin.sym} 220 200 0 0 {name=l45 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M11 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l46 lab=T11}
C {lab_pin.sym} 20 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=IB}
C {lab_pin.sym} 20 400 0 0 {name=l49 lab=VSS}
T {6 units} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M12 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l50 lab=T12}
C {lab_pin.sym} 220 430 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l52 lab=IB}
C {lab_pin.sym} 220 400 0 0 {name=l53 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M13 l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l54 lab=V1B}
C {lab_pin.sym} 620 30 0 0 {name=l55 lab=S3A}
C {lab_pin.sym} 580 0 0 0 {name=l56 lab=V1A}
C {lab_pin.sym} 620 0 0 0 {name=l57 lab=VSS}
T {negative conductance 1/(R3 + 2/gm13); W/L 40 keeps gm/Id up at the full tail} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M14 l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l58 lab=V1A}
C {lab_pin.sym} 820 30 0 0 {name=l59 lab=S3B}
C {lab_pin.sym} 780 0 0 0 {name=l60 lab=V1B}
C {lab_pin.sym} 820 0 0 0 {name=l61 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R3 w=1e-6 l=173e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l62 lab=S3A}
C {lab_pin.sym} 1000 30 0 0 {name=l63 lab=S3B}
T {45 k, 0.65 of R4 with the losses: signal current about half the regulated tail} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=SW15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l64 lab=S3A}
C {lab_pin.sym} 620 230 0 0 {name=l65 lab=T15}
C {lab_pin.sym} 580 200 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 620 200 0 0 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=SW16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l68 lab=S3B}
C {lab_pin.sym} 820 230 0 0 {name=l69 lab=T16}
C {lab_pin.sym} 780 200 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 820 200 0 0 {name=l71 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M15 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l72 lab=T15}
C {lab_pin.sym} 620 430 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l74 lab=N13}
C {lab_pin.sym} 620 400 0 0 {name=l75 lab=VSS}
T {4 x MN13, up to 10 units, about 13 uA with DIBL} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M16 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l76 lab=T16}
C {lab_pin.sym} 820 430 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 780 400 0 0 {name=l78 lab=N13}
C {lab_pin.sym} 820 400 0 0 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MD1 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l80 lab=V1A}
C {lab_pin.sym} 1220 30 0 0 {name=l81 lab=SDA}
C {lab_pin.sym} 1180 0 0 0 {name=l82 lab=VCM}
C {lab_pin.sym} 1220 0 0 0 {name=l83 lab=VSS}
T {dummy pair, gates together on VCM, each on its own tail so that its drain is cascoded} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MD2 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l84 lab=V1B}
C {lab_pin.sym} 1420 30 0 0 {name=l85 lab=SDB}
C {lab_pin.sym} 1380 0 0 0 {name=l86 lab=VCM}
C {lab_pin.sym} 1420 0 0 0 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=SWDA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l88 lab=SDA}
C {lab_pin.sym} 1220 230 0 0 {name=l89 lab=TDA}
C {lab_pin.sym} 1180 200 0 0 {name=l90 lab=EN}
C {lab_pin.sym} 1220 200 0 0 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=SWDB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l88b lab=SDB}
C {lab_pin.sym} 1420 230 0 0 {name=l89b lab=TDB}
C {lab_pin.sym} 1380 200 0 0 {name=l90b lab=EN}
C {lab_pin.sym} 1420 200 0 0 {name=l91b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MDTA l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l92 lab=TDA}
C {lab_pin.sym} 1220 430 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=l94 lab=ND}
C {lab_pin.sym} 1220 400 0 0 {name=l95 lab=VSS}
T {4 x MND, as M15} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MDTB l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l92b lab=TDB}
C {lab_pin.sym} 1420 430 0 0 {name=l93b lab=VSS}
C {lab_pin.sym} 1380 400 0 0 {name=l94b lab=ND}
C {lab_pin.sym} 1420 400 0 0 {name=l95b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MPBN l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l96 lab=PB}
C {lab_pin.sym} 1620 430 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1580 400 0 0 {name=l98 lab=IB}
C {lab_pin.sym} 1620 400 0 0 {name=l99 lab=VSS}
T {2.5 units to the PMOS side} 1640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPB l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l100 lab=PB}
C {lab_pin.sym} 1620 -30 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l102 lab=PB}
C {lab_pin.sym} 1620 0 0 0 {name=l103 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPS l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l104 lab=PT}
C {lab_pin.sym} 1820 -30 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l106 lab=PB}
C {lab_pin.sym} 1820 0 0 0 {name=l107 lab=VDD}
T {2.5 uA steered tail, W/L 4 so it stays saturated at 1.08 V} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MS1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l108 lab=N13}
C {lab_pin.sym} 1820 170 0 0 {name=l109 lab=PT}
C {lab_pin.sym} 1780 200 0 0 {name=l110 lab=VCTL}
C {lab_pin.sym} 1820 200 0 0 {name=l111 lab=VDD}
T {steering pair, W/L 2: full steer in about 0.25 V, which keeps the loop gain alike over temperature} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MS2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l112 lab=ND}
C {lab_pin.sym} 2020 170 0 0 {name=l113 lab=PT}
C {lab_pin.sym} 1980 200 0 0 {name=l114 lab=VSTR}
C {lab_pin.sym} 2020 200 0 0 {name=l115 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MN13 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l116 lab=N13}
C {lab_pin.sym} 1820 430 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1780 400 0 0 {name=l118 lab=N13}
C {lab_pin.sym} 1820 400 0 0 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MND l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l120 lab=ND}
C {lab_pin.sym} 2020 430 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1980 400 0 0 {name=l122 lab=ND}
C {lab_pin.sym} 2020 400 0 0 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MN13D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l124 lab=N13}
C {lab_pin.sym} 1820 630 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1780 600 0 0 {name=l126 lab=ENB}
C {lab_pin.sym} 1820 600 0 0 {name=l127 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNDD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l128 lab=ND}
C {lab_pin.sym} 2020 630 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 1980 600 0 0 {name=l130 lab=ENB}
C {lab_pin.sym} 2020 600 0 0 {name=l131 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MSTP l=4u w=6.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l132 lab=VSTR}
C {lab_pin.sym} 2220 -30 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l134 lab=PB}
C {lab_pin.sym} 2220 0 0 0 {name=l135 lab=VDD}
T {1 uA into the reference diode} 2240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MST l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l136 lab=VSTR}
C {lab_pin.sym} 2220 430 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 2180 400 0 0 {name=l138 lab=VSTR}
C {lab_pin.sym} 2220 400 0 0 {name=l139 lab=VSS}
T {VSTR, the steering reference: W/L 0.5 puts it at 0.30 to 0.38 V, so that the steering source MPS keeps 0.12 V or more at 1.08 V, -40 C once VCTL passes VSTR} 2240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R4A w=1e-6 l=144e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l140 lab=V1A}
C {lab_pin.sym} 0 830 0 0 {name=l141 lab=VCM}
T {R4 halves, 37.5 k each: a loss near the integrator gm, so the start-up tail gives 0.5 e-folds a cycle} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=R4B w=1e-6 l=144e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l142 lab=VCM}
C {lab_pin.sym} 200 830 0 0 {name=l143 lab=V1B}
T {midpoint gives the common mode} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MX3 l=2u w=20.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l144 lab=V1A}
C {lab_pin.sym} 420 770 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=l146 lab=VBL}
C {lab_pin.sym} 420 800 0 0 {name=l147 lab=VDD}
T {bleeder: the pair tail and the steered tail; L 2 um keeps the gate small for the common-mode loop} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MX4 l=2u w=20.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l148 lab=V1B}
C {lab_pin.sym} 620 770 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l150 lab=VBL}
C {lab_pin.sym} 620 800 0 0 {name=l151 lab=VDD}
C {load_xc.sym} 900 800 0 0 {name=XL}
C {lab_pin.sym} 900 740 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l153 lab=V1A}
C {lab_pin.sym} 980 800 0 0 {name=l154 lab=V1B}
C {cm_loop.sym} 1300 800 0 0 {name=XCM}
C {lab_pin.sym} 1220 740 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 1220 760 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 1220 780 0 0 {name=l157 lab=EN}
C {lab_pin.sym} 1220 800 0 0 {name=l158 lab=IB}
C {lab_pin.sym} 1220 820 0 0 {name=l159 lab=CMA}
C {lab_pin.sym} 1220 840 0 0 {name=l160 lab=CMB}
C {lab_pin.sym} 1220 860 0 0 {name=l161 lab=VBL}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=C2A model=cap_cmim w=65.5e-6 l=65.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l162 lab=V1A}
C {lab_pin.sym} 1600 830 0 0 {name=l163 lab=V1B}
T {C2 in two antiparallel halves, 6.4 pF each} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=C2B model=cap_cmim w=65.5e-6 l=65.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l164 lab=V1B}
C {lab_pin.sym} 1800 830 0 0 {name=l165 lab=V1A}
