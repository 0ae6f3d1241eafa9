v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=IB}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VREF}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VDET}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VSTR}
C {opin.sym} -400 280 0 0 {name=p8 lab=VCTL}
T {power-down and preset} -100 -110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {inverter for the PMOS switches} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {inverter} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS bias line to VDD} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {NMOS bias line to VSS} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MZ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {preset: VCTL to VSS, full start-up tail} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MZ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {preset: loop capacitor discharged} 2060 -60 0 0 0.2 0.2 {}
T {bias} -100 110 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MB1 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 220 0 1 {name=l26 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {1 uA input diode, eight units} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 220 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l29 sig_type=std_logic lab=SB1}
C {lab_pin.sym} 380 220 0 1 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 420 250 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 220 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {short switch, wide for a small drop} 460 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=MB2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l33 sig_type=std_logic lab=PB}
C {lab_pin.sym} 780 220 0 1 {name=l34 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 250 0 0 {name=l35 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 820 220 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {about 30 nA for the tail, sets gm} 860 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l37 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1180 220 0 1 {name=l38 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 250 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 220 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {switch} 1260 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 220 0 0 {name=MP1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 0 {name=l41 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1580 220 0 1 {name=l42 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1620 250 0 0 {name=l43 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1620 220 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {PMOS diode} 1660 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 220 0 0 {name=MQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 190 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 220 0 1 {name=l46 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 250 0 0 {name=l47 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 2020 220 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {switch} 2060 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MP2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l49 sig_type=std_logic lab=SP2}
C {lab_pin.sym} -20 440 0 1 {name=l50 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 470 0 0 {name=l51 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 440 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {62 nA tail, sets the slew of the loop capacitor} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 440 0 0 {name=MQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 410 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 440 0 1 {name=l54 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 470 0 0 {name=l55 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 420 440 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {switch} 460 380 0 0 0.2 0.2 {}
T {five-transistor OTA} -100 550 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MA1 l=60u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l57 sig_type=std_logic lab=T}
C {lab_pin.sym} -20 660 0 1 {name=l58 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 20 690 0 0 {name=l59 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 660 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {long and narrow: twice the tail at the same gm, for twice the slew; body at VDD lifts T for the output swing} 60 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 660 0 0 {name=MA2 l=60u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l61 sig_type=std_logic lab=T}
C {lab_pin.sym} 380 660 0 1 {name=l62 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 420 690 0 0 {name=l63 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 420 660 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {pair} 460 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 660 0 0 {name=MM1 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l65 sig_type=std_logic lab=N1}
C {lab_pin.sym} 780 660 0 1 {name=l66 sig_type=std_logic lab=N1}
C {lab_pin.sym} 820 690 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 660 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {mirror diode, long and narrow: 3% error from VCTL swing} 860 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=MM2 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l69 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 1180 660 0 1 {name=l70 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1220 690 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 660 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {mirror output} 1260 600 0 0 0.2 0.2 {}
T {clamp at the start-up tail} -100 770 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MKT l=4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l73 sig_type=std_logic lab=SC}
C {lab_pin.sym} -20 880 0 1 {name=l74 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 910 0 0 {name=l75 sig_type=std_logic lab=KS}
C {lab_pin.sym} 20 880 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {clamp tail, three times the OTA tail} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 880 0 0 {name=MK1 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 850 0 0 {name=lk1 sig_type=std_logic lab=KS}
C {lab_pin.sym} 780 880 0 1 {name=lk2 sig_type=std_logic lab=VSTR}
C {lab_pin.sym} 820 910 0 0 {name=lk3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 880 0 0 {name=lk4 sig_type=std_logic lab=KS}
T {256 times the W/L of MK2: the pair balances with NC at VSTR - n Vt ln 256, about 0.19 V, which tracks the steering pair's full-steer point} 860 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=MK2 l=16u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 0 {name=lk5 sig_type=std_logic lab=KS}
C {lab_pin.sym} 1180 880 0 1 {name=lk6 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1220 910 0 0 {name=lk7 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1220 880 0 0 {name=lk8 sig_type=std_logic lab=KS}
T {diode into the loop capacitor: sources the tail into NC below the clamp level, under 1 nA at the operating point} 1260 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=MQ3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 880 0 1 {name=l78 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 910 0 0 {name=l79 sig_type=std_logic lab=SC}
C {lab_pin.sym} 420 880 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {switch} 460 820 0 0 0.2 0.2 {}
T {PI network: 1.49 MOhm, 19.6 pF, zero at 5.4 kHz} -100 990 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R1 w=1e-6 l=581e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l81 sig_type=std_logic lab=VCTL}
C {lab_pin.sym} 0 1130 0 0 {name=l82 sig_type=std_logic lab=NR1}
T {unit 1 of 10} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1100 0 0 {name=R2 w=1e-6 l=581e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1070 0 0 {name=l83 sig_type=std_logic lab=NR1}
C {lab_pin.sym} 400 1130 0 0 {name=l84 sig_type=std_logic lab=NR2}
T {unit 2 of 10} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1100 0 0 {name=R3 w=1e-6 l=581e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1070 0 0 {name=l85 sig_type=std_logic lab=NR2}
C {lab_pin.sym} 800 1130 0 0 {name=l86 sig_type=std_logic lab=NR3}
T {unit 3 of 10} 860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1100 0 0 {name=R4 w=1e-6 l=581e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1070 0 0 {name=l87 sig_type=std_logic lab=NR3}
C {lab_pin.sym} 1200 1130 0 0 {name=l88 sig_type=std_logic lab=NR4}
T {unit 4 of 10} 1260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1100 0 0 {name=R5 w=1e-6 l=581e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1070 0 0 {name=l89 sig_type=std_logic lab=NR4}
C {lab_pin.sym} 1600 1130 0 0 {name=l90 sig_type=std_logic lab=NR5}
T {unit 5 of 10} 1660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1100 0 0 {name=R6 w=1e-6 l=581e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1070 0 0 {name=l91 sig_type=std_logic lab=NR5}
C {lab_pin.sym} 2000 1130 0 0 {name=l92 sig_type=std_logic lab=NR6}
T {unit 6 of 10} 2060 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1320 0 0 {name=R7 w=1e-6 l=581e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1290 0 0 {name=l93 sig_type=std_logic lab=NR6}
C {lab_pin.sym} 0 1350 0 0 {name=l94 sig_type=std_logic lab=NR7}
T {unit 7 of 10} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1320 0 0 {name=R8 w=1e-6 l=581e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1290 0 0 {name=l95 sig_type=std_logic lab=NR7}
C {lab_pin.sym} 400 1350 0 0 {name=l96 sig_type=std_logic lab=NR8}
T {unit 8 of 10} 460 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1320 0 0 {name=R9 w=1e-6 l=581e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1290 0 0 {name=l97 sig_type=std_logic lab=NR8}
C {lab_pin.sym} 800 1350 0 0 {name=l98 sig_type=std_logic lab=NR9}
T {unit 9 of 10} 860 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1320 0 0 {name=R10 w=1e-6 l=581e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1290 0 0 {name=l99 sig_type=std_logic lab=NR9}
C {lab_pin.sym} 1200 1350 0 0 {name=l100 sig_type=std_logic lab=NC}
T {unit 10 of 10} 1260 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1540 0 0 {name=C1 model=cap_cmim w=38e-6 l=38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1510 0 0 {name=l101 sig_type=std_logic lab=NC}
C {lab_pin.sym} 0 1570 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {2.2 pF, 1 of 9} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1540 0 0 {name=C2 model=cap_cmim w=38e-6 l=38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1510 0 0 {name=l103 sig_type=std_logic lab=NC}
C {lab_pin.sym} 400 1570 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {3.9 pF, 2 of 9} 460 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1540 0 0 {name=C3 model=cap_cmim w=38e-6 l=38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1510 0 0 {name=l105 sig_type=std_logic lab=NC}
C {lab_pin.sym} 800 1570 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {3.9 pF, 3 of 9} 860 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1540 0 0 {name=C4 model=cap_cmim w=38e-6 l=38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1510 0 0 {name=l107 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1200 1570 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {3.9 pF, 4 of 9} 1260 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1540 0 0 {name=C5 model=cap_cmim w=38e-6 l=38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1510 0 0 {name=l109 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1600 1570 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {3.9 pF, 5 of 9} 1660 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1540 0 0 {name=C6 model=cap_cmim w=38e-6 l=38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1510 0 0 {name=l111 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2000 1570 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {3.9 pF, 6 of 9} 2060 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=C7 model=cap_cmim w=38e-6 l=38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l113 sig_type=std_logic lab=NC}
C {lab_pin.sym} 0 1790 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {3.9 pF, 7 of 9} 60 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1760 0 0 {name=C8 model=cap_cmim w=38e-6 l=38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1730 0 0 {name=l115 sig_type=std_logic lab=NC}
C {lab_pin.sym} 400 1790 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {3.9 pF, 8 of 9} 460 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1760 0 0 {name=C9 model=cap_cmim w=38e-6 l=38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1730 0 0 {name=l117 sig_type=std_logic lab=NC}
C {lab_pin.sym} 800 1790 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {2.2 pF, 9 of 9} 860 1700 0 0 0.2 0.2 {}
