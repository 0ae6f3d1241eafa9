v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Common-mode sense inputs CMA, CMB are tied to the outputs one level up, so a bench can break the loop there} -60 -440 0 0 0.2 0.2 {}
T {Lossless integrator: degenerated pair M1, M2 turns V1 into a current that C1 integrates across V2} -60 -340 0 0 0.2 0.2 {}
T {Gm = 1/(R1 + 2/gm), with gm near 10/R1 from the constant-gm unit} -60 -310 0 0 0.2 0.2 {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=V1A}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=V1B}
C {iopin.sym} -400 -460 0 0 {name=p7 lab=V2A}
C {iopin.sym} -400 -440 0 0 {name=p8 lab=V2B}
C {ipin.sym} -400 -420 0 0 {name=pcma lab=CMA}
C {ipin.sym} -400 -400 0 0 {name=pcmb lab=CMB}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 30 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} -180 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -220 0 0 0 {name=l11 lab=EN}
C {lab_pin.sym} -180 0 0 0 {name=l12 lab=VDD}
T {enable inverter} -160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} -180 230 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -220 200 0 0 {name=l15 lab=EN}
C {lab_pin.sym} -180 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 20 430 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l19 lab=IB}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=VSS}
T {1 uA unit diode} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MBD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=IB}
C {lab_pin.sym} 20 630 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=VSS}
T {pulls the bias off in power-down} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RGA w=1e-6 l=104e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l25 lab=V1A}
C {lab_pin.sym} 200 30 0 0 {name=l26 lab=G1A}
T {27 k with CG: lag that cancels the loss of V2} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RGB w=1e-6 l=104e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l27 lab=V1B}
C {lab_pin.sym} 400 30 0 0 {name=l28 lab=G1B}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CG model=cap_cmim w=21.3e-6 l=21.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l29 lab=G1A}
C {lab_pin.sym} 600 30 0 0 {name=l30 lab=G1B}
T {0.68 pF: with the gate capacitance of M1, M2 the lag centres the phase error over the corners} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1 l=4u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l31 lab=V2B}
C {lab_pin.sym} 220 230 0 0 {name=l32 lab=S1A}
C {lab_pin.sym} 180 200 0 0 {name=l33 lab=G1A}
C {lab_pin.sym} 220 200 0 0 {name=l34 lab=VSS}
T {L 4 um for a lower output conductance at V2, W/L 20 near weak inversion at 7 uA} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M2 l=4u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l35 lab=V2A}
C {lab_pin.sym} 420 230 0 0 {name=l36 lab=S1B}
C {lab_pin.sym} 380 200 0 0 {name=l37 lab=G1B}
C {lab_pin.sym} 420 200 0 0 {name=l38 lab=VSS}
T {drains crossed: non-inverting} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R1 w=1e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l39 lab=S1A}
C {lab_pin.sym} 600 230 0 0 {name=l40 lab=S1B}
T {50 k, 1 um wide} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=SW3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l41 lab=S1A}
C {lab_pin.sym} 220 430 0 0 {name=l42 lab=T3}
C {lab_pin.sym} 180 400 0 0 {name=l43 lab=EN}
C {lab_pin.sym} 220 400 0 0 {name=l44 lab=VSS}
T {series switch above the tail} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=SW4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l45 lab=S1B}
C {lab_pin.sym} 420 430 0 0 {name=l46 lab=T4}
C {lab_pin.sym} 380 400 0 0 {name=l47 lab=EN}
C {lab_pin.sym} 420 400 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M3 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l49 lab=T3}
C {lab_pin.sym} 220 630 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l51 lab=IB}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=VSS}
T {6 units} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M4 l=4u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=T4}
C {lab_pin.sym} 420 630 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l55 lab=IB}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MX1 l=2u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l57 lab=V2A}
C {lab_pin.sym} 820 -30 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l59 lab=VBL}
C {lab_pin.sym} 820 0 0 0 {name=l60 lab=VDD}
T {bleeder, carries the tail less the load} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MX2 l=2u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l61 lab=V2B}
C {lab_pin.sym} 1020 -30 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l63 lab=VBL}
C {lab_pin.sym} 1020 0 0 0 {name=l64 lab=VDD}
T {7/2 of MPD: the tails run about 20% above 6 units at their Vds} 1040 40 0 0 0.2 0.2 {}
C {load_xc.sym} 1000 300 0 0 {name=XL}
C {lab_pin.sym} 1000 240 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 920 300 0 0 {name=l66 lab=V2A}
C {lab_pin.sym} 1080 300 0 0 {name=l67 lab=V2B}
C {cm_loop.sym} 1400 300 0 0 {name=XCM}
C {lab_pin.sym} 1320 240 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1320 260 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1320 280 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 1320 300 0 0 {name=l71 lab=IB}
C {lab_pin.sym} 1320 320 0 0 {name=l72 lab=CMA}
C {lab_pin.sym} 1320 340 0 0 {name=l73 lab=CMB}
C {lab_pin.sym} 1320 360 0 0 {name=l74 lab=VBL}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C1A model=cap_cmim w=68.1e-6 l=68.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l75 lab=V2A}
C {lab_pin.sym} 800 630 0 0 {name=l76 lab=V2B}
T {C1 in two antiparallel halves, 7.0 pF each} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=C1B model=cap_cmim w=68.1e-6 l=68.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l77 lab=V2B}
C {lab_pin.sym} 1000 630 0 0 {name=l78 lab=V2A}
T {halves balance the bottom-plate parasitic} 1040 640 0 0 0.2 0.2 {}
