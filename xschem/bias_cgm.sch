v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=EN}
C {opin.sym} -300 120 0 0 {name=p4 lab=BIAS_OK}
C {iopin.sym} -300 160 0 0 {name=p5 lab=IB_LL}
C {iopin.sym} -300 200 0 0 {name=p6 lab=IB_LY}
C {iopin.sym} -300 240 0 0 {name=p7 lab=IB_PK}
C {iopin.sym} -300 280 0 0 {name=p8 lab=IB_OTA}
C {iopin.sym} -300 320 0 0 {name=p9 lab=IB_CMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MEN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=EN_B}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=EN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {EN inverter, L 0.5 um for low PMOS leakage} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MEN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=EN_B}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=EN}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {EN inverter, short NMOS leaks least} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MSW l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=VDD_SW}
C {lab_pin.sym} 580 0 0 1 {name=l10 lab=EN_B}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {supply switch of every PMOS branch, 2 nA off at ff 85 C, 6 mV drop on} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=GATE_P}
C {lab_pin.sym} 880 0 0 1 {name=l14 lab=GATE_P}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=VDD_SW}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {core mirror diode, 0.5 uA, unit of the outputs} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=GATE_N}
C {lab_pin.sym} 1180 0 0 1 {name=l18 lab=GATE_P}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=VDD_SW}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {core mirror, 1:1 with MP1} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN1 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=GATE_N}
C {lab_pin.sym} 1480 0 0 1 {name=l22 lab=GATE_N}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {core diode, W/L 10, weak inversion at 0.5 uA} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN2 l=2u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=GATE_P}
C {lab_pin.sym} -20 300 0 1 {name=l26 lab=GATE_N}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=DEGEN}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
T {K = 8 times MN1, I R = n Vt ln 8} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R1 w=1e-6 l=550e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l29 lab=DEGEN}
C {lab_pin.sym} 300 330 0 0 {name=l30 lab=VSS}
T {sets the unit, 143 kOhm for 1.0 uA out at tt} 260 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNB l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l31 lab=CASCODE}
C {lab_pin.sym} 580 300 0 1 {name=l32 lab=GATE_N}
C {lab_pin.sym} 620 330 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l34 lab=VSS}
T {quarter copy of MN1 feeds the cascode bias} 560 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MPB l=16u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l35 lab=CASCODE}
C {lab_pin.sym} 880 300 0 1 {name=l36 lab=CASCODE}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=VDD_SW}
C {lab_pin.sym} 920 300 0 0 {name=l38 lab=VDD}
T {W/L 1/32, VSG 0.24 V above the mirrors, so MO keeps 0.26 V} 860 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MSU1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=START_PU}
C {lab_pin.sym} 1180 300 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1220 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1220 300 0 0 {name=l42 lab=VDD}
T {weak pull-up, about 70 nA with MSU2} 1160 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MSU2 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l43 lab=START}
C {lab_pin.sym} 1480 300 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=START_PU}
C {lab_pin.sym} 1520 300 0 0 {name=l46 lab=VDD}
T {second half of the weak pull-up} 1460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSU3 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l47 lab=START}
C {lab_pin.sym} -20 600 0 1 {name=l48 lab=GATE_N}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=START_SW}
C {lab_pin.sym} 20 600 0 0 {name=l50 lab=VSS}
T {senses the core, sinks 0.25 uA when it runs} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MSU4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l51 lab=START_SW}
C {lab_pin.sym} 280 600 0 1 {name=l52 lab=EN}
C {lab_pin.sym} 320 630 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l54 lab=VSS}
T {opens the sense with EN low} 260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MSU5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l55 lab=GATE_P}
C {lab_pin.sym} 580 600 0 1 {name=l56 lab=START}
C {lab_pin.sym} 620 630 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l58 lab=VSS}
T {kicks the core, short for low leakage when off} 560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MOK1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l59 lab=REPLICA}
C {lab_pin.sym} 880 600 0 1 {name=l60 lab=GATE_P}
C {lab_pin.sym} 920 570 0 0 {name=l61 lab=VDD_SW}
C {lab_pin.sym} 920 600 0 0 {name=l62 lab=VDD}
T {replica output at 0.5 uA} 860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MOK2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=SENSE}
C {lab_pin.sym} 1180 600 0 1 {name=l64 lab=CASCODE}
C {lab_pin.sym} 1220 570 0 0 {name=l65 lab=REPLICA}
C {lab_pin.sym} 1220 600 0 0 {name=l66 lab=VDD}
T {replica cascode, so the flag waits for output headroom} 1160 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MOK3 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l67 lab=SENSE}
C {lab_pin.sym} 1480 600 0 1 {name=l68 lab=GATE_N}
C {lab_pin.sym} 1520 630 0 0 {name=l69 lab=SENSE_SW}
C {lab_pin.sym} 1520 600 0 0 {name=l70 lab=VSS}
T {half the replica current, sets the flag threshold} 1460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MOK4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l71 lab=SENSE_SW}
C {lab_pin.sym} -20 900 0 1 {name=l72 lab=EN}
C {lab_pin.sym} 20 930 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l74 lab=VSS}
T {opens the threshold sink with EN low} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MOK5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l75 lab=SENSE}
C {lab_pin.sym} 280 900 0 1 {name=l76 lab=START}
C {lab_pin.sym} 320 930 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 320 900 0 0 {name=l78 lab=VSS}
T {holds the flag low while the kick is on} 260 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MOK6 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l79 lab=SENSE_B}
C {lab_pin.sym} 580 900 0 1 {name=l80 lab=SENSE}
C {lab_pin.sym} 620 870 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 620 900 0 0 {name=l82 lab=VDD}
T {sense inverter} 560 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MOK7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l83 lab=SENSE_B}
C {lab_pin.sym} 880 900 0 1 {name=l84 lab=SENSE}
C {lab_pin.sym} 920 930 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 920 900 0 0 {name=l86 lab=VSS}
T {sense inverter} 860 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MOK8 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l87 lab=FLAG_PU}
C {lab_pin.sym} 1180 900 0 1 {name=l88 lab=SENSE_B}
C {lab_pin.sym} 1220 870 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1220 900 0 0 {name=l90 lab=VDD}
T {NOR of SENSE_B and EN_B drives BIAS_OK} 1160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MOK9 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l91 lab=BIAS_OK}
C {lab_pin.sym} 1480 900 0 1 {name=l92 lab=EN_B}
C {lab_pin.sym} 1520 870 0 0 {name=l93 lab=FLAG_PU}
C {lab_pin.sym} 1520 900 0 0 {name=l94 lab=VDD}
T {NOR, L 0.35 um for low leakage} 1460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MOK10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l95 lab=BIAS_OK}
C {lab_pin.sym} -20 1200 0 1 {name=l96 lab=SENSE_B}
C {lab_pin.sym} 20 1230 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l98 lab=VSS}
T {NOR pull-down} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MOK11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l99 lab=BIAS_OK}
C {lab_pin.sym} 280 1200 0 1 {name=l100 lab=EN_B}
C {lab_pin.sym} 320 1230 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 320 1200 0 0 {name=l102 lab=VSS}
T {NOR pull-down, low with EN low} 260 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MO1 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l103 lab=SOURCE_LL}
C {lab_pin.sym} 580 1200 0 1 {name=l104 lab=GATE_P}
C {lab_pin.sym} 620 1170 0 0 {name=l105 lab=VDD_SW}
C {lab_pin.sym} 620 1200 0 0 {name=l106 lab=VDD}
T {output mirror, 2 units of MP1 for 1.0 uA} 560 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=MC1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l107 lab=IB_LL}
C {lab_pin.sym} 880 1200 0 1 {name=l108 lab=CASCODE}
C {lab_pin.sym} 920 1170 0 0 {name=l109 lab=SOURCE_LL}
C {lab_pin.sym} 920 1200 0 0 {name=l110 lab=VDD}
T {output cascode, holds 2% from 0.25 V to VDD - 0.35 V} 860 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MO2 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l111 lab=SOURCE_LY}
C {lab_pin.sym} 1180 1200 0 1 {name=l112 lab=GATE_P}
C {lab_pin.sym} 1220 1170 0 0 {name=l113 lab=VDD_SW}
C {lab_pin.sym} 1220 1200 0 0 {name=l114 lab=VDD}
T {output mirror, 2 units of MP1 for 1.0 uA} 1160 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MC2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 0 {name=l115 lab=IB_LY}
C {lab_pin.sym} 1480 1200 0 1 {name=l116 lab=CASCODE}
C {lab_pin.sym} 1520 1170 0 0 {name=l117 lab=SOURCE_LY}
C {lab_pin.sym} 1520 1200 0 0 {name=l118 lab=VDD}
T {output cascode, holds 2% from 0.25 V to VDD - 0.35 V} 1460 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MO3 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l119 lab=SOURCE_PK}
C {lab_pin.sym} -20 1500 0 1 {name=l120 lab=GATE_P}
C {lab_pin.sym} 20 1470 0 0 {name=l121 lab=VDD_SW}
C {lab_pin.sym} 20 1500 0 0 {name=l122 lab=VDD}
T {output mirror, 2 units of MP1 for 1.0 uA} -40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MC3 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l123 lab=IB_PK}
C {lab_pin.sym} 280 1500 0 1 {name=l124 lab=CASCODE}
C {lab_pin.sym} 320 1470 0 0 {name=l125 lab=SOURCE_PK}
C {lab_pin.sym} 320 1500 0 0 {name=l126 lab=VDD}
T {output cascode, holds 2% from 0.25 V to VDD - 0.35 V} 260 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MO4 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l127 lab=SOURCE_OTA}
C {lab_pin.sym} 580 1500 0 1 {name=l128 lab=GATE_P}
C {lab_pin.sym} 620 1470 0 0 {name=l129 lab=VDD_SW}
C {lab_pin.sym} 620 1500 0 0 {name=l130 lab=VDD}
T {output mirror, 2 units of MP1 for 1.0 uA} 560 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=MC4 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 0 {name=l131 lab=IB_OTA}
C {lab_pin.sym} 880 1500 0 1 {name=l132 lab=CASCODE}
C {lab_pin.sym} 920 1470 0 0 {name=l133 lab=SOURCE_OTA}
C {lab_pin.sym} 920 1500 0 0 {name=l134 lab=VDD}
T {output cascode, holds 2% from 0.25 V to VDD - 0.35 V} 860 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MO5 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l135 lab=SOURCE_CMP}
C {lab_pin.sym} 1180 1500 0 1 {name=l136 lab=GATE_P}
C {lab_pin.sym} 1220 1470 0 0 {name=l137 lab=VDD_SW}
C {lab_pin.sym} 1220 1500 0 0 {name=l138 lab=VDD}
T {output mirror, 2 units of MP1 for 1.0 uA} 1160 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MC5 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l139 lab=IB_CMP}
C {lab_pin.sym} 1480 1500 0 1 {name=l140 lab=CASCODE}
C {lab_pin.sym} 1520 1470 0 0 {name=l141 lab=SOURCE_CMP}
C {lab_pin.sym} 1520 1500 0 0 {name=l142 lab=VDD}
T {output cascode, holds 2% from 0.25 V to VDD - 0.35 V} 1460 1550 0 0 0.2 0.2 {}
