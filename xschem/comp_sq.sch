v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 120 0 0 {name=p4 lab=IB}
C {ipin.sym} -300 160 0 0 {name=p5 lab=INP}
C {ipin.sym} -300 200 0 0 {name=p6 lab=INN}
C {opin.sym} -300 240 0 0 {name=p7 lab=SQ}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MSW l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=VDD_SW}
C {lab_pin.sym} 580 0 0 1 {name=l10 lab=EN_B}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {supply switch of the loads and second stage} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=IB}
C {lab_pin.sym} 880 0 0 1 {name=l14 lab=IB}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {diode for the 1 uA from bias_cgm} 860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 1180 0 0 1 {name=l18 lab=IB}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=TAIL_SW}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {1 uA tail, 1:1 with MB1} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=TAIL_SW}
C {lab_pin.sym} 1480 0 0 1 {name=l22 lab=EN}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {opens the tail with EN low} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MI1 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=DRAIN_P}
C {lab_pin.sym} -20 300 0 1 {name=l26 lab=INP}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
T {weak inversion, under 20 fF at the input} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MI2 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=DRAIN_N}
C {lab_pin.sym} 280 300 0 1 {name=l30 lab=INN}
C {lab_pin.sym} 320 330 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=VSS}
T {matched to MI1} 260 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=ML1 l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l33 lab=DRAIN_P}
C {lab_pin.sym} 580 300 0 1 {name=l34 lab=DRAIN_P}
C {lab_pin.sym} 620 270 0 0 {name=l35 lab=VDD_SW}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=VDD}
T {diode load, wide to lift the drains at high common mode} 560 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=ML2 l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l37 lab=DRAIN_N}
C {lab_pin.sym} 880 300 0 1 {name=l38 lab=DRAIN_N}
C {lab_pin.sym} 920 270 0 0 {name=l39 lab=VDD_SW}
C {lab_pin.sym} 920 300 0 0 {name=l40 lab=VDD}
T {diode load, matched to ML1} 860 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=ML3 l=2u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l41 lab=DRAIN_P}
C {lab_pin.sym} 1180 300 0 1 {name=l42 lab=DRAIN_N}
C {lab_pin.sym} 1220 270 0 0 {name=l43 lab=VDD_SW}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=VDD}
T {cross pair, 12 to 10 fingers sets about 6 mV of hysteresis} 1160 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=ML4 l=2u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l45 lab=DRAIN_N}
C {lab_pin.sym} 1480 300 0 1 {name=l46 lab=DRAIN_P}
C {lab_pin.sym} 1520 270 0 0 {name=l47 lab=VDD_SW}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=VDD}
T {cross pair, matched to ML3} 1460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MS1 l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=STAGE2}
C {lab_pin.sym} -20 600 0 1 {name=l50 lab=DRAIN_P}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=VDD_SW}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
T {copies the diode current of ML1} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MS2 l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l53 lab=MIRROR}
C {lab_pin.sym} 280 600 0 1 {name=l54 lab=DRAIN_N}
C {lab_pin.sym} 320 570 0 0 {name=l55 lab=VDD_SW}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=VDD}
T {copies the diode current of ML2} 260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MS3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l57 lab=MIRROR}
C {lab_pin.sym} 580 600 0 1 {name=l58 lab=MIRROR}
C {lab_pin.sym} 620 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=VSS}
T {NMOS mirror diode} 560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MS4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l61 lab=STAGE2}
C {lab_pin.sym} 880 600 0 1 {name=l62 lab=MIRROR}
C {lab_pin.sym} 920 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l64 lab=VSS}
T {NMOS mirror, 1:1 with MS3} 860 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l65 lab=STAGE2}
C {lab_pin.sym} 1180 600 0 1 {name=l66 lab=EN_B}
C {lab_pin.sym} 1220 630 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l68 lab=VSS}
T {holds the buffer input low with EN low} 1160 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MO1 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l69 lab=SQ_B}
C {lab_pin.sym} 1480 600 0 1 {name=l70 lab=STAGE2}
C {lab_pin.sym} 1520 570 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1520 600 0 0 {name=l72 lab=VDD}
T {first inverter} 1460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=SQ_B}
C {lab_pin.sym} -20 900 0 1 {name=l74 lab=STAGE2}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=VSS}
T {first inverter} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MO3 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l77 lab=SQ}
C {lab_pin.sym} 280 900 0 1 {name=l78 lab=SQ_B}
C {lab_pin.sym} 320 870 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 320 900 0 0 {name=l80 lab=VDD}
T {output inverter, 1 ns edges into 20 fF, L 0.25 um for leakage} 260 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MO4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l81 lab=SQ}
C {lab_pin.sym} 580 900 0 1 {name=l82 lab=SQ_B}
C {lab_pin.sym} 620 930 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 620 900 0 0 {name=l84 lab=VSS}
T {output inverter, holds SQ low in power-down} 560 950 0 0 0.2 0.2 {}
