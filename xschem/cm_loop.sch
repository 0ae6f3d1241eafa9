v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Common-mode loop: a differential-difference pair senses (INA + INB)/2 against the replica level VCMR} -60 -300 0 0 0.2 0.2 {}
T {and drives the bleeders' gate VBL, so the load current is a fixed share of the node current} -60 -270 0 0 0.2 0.2 {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=NB}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=INA}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=INB}
C {opin.sym} -400 -460 0 0 {name=p7 lab=VBL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MR l=20u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=VCMR}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=VCMR}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=VDD}
T {replica, 7 load diodes wide at 1/4 unit} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l12 lab=VCMR}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=NR}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 200 0 0 {name=l15 lab=VSS}
T {series switch} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MRT l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l16 lab=NR}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 20 400 0 0 {name=l19 lab=VSS}
T {1/4 unit sink} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MA1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l21 lab=TA}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=INA}
C {lab_pin.sym} 320 0 0 0 {name=l23 lab=VSS}
T {strong inversion, wide linear range for 75 mV swings} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MA2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l24 lab=VBL}
C {lab_pin.sym} 520 30 0 0 {name=l25 lab=TA}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=VCMR}
C {lab_pin.sym} 520 0 0 0 {name=l27 lab=VSS}
T {reference side drives VBL} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MB1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 720 30 0 0 {name=l29 lab=TB}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=INB}
C {lab_pin.sym} 720 0 0 0 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MB2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l32 lab=VBL}
C {lab_pin.sym} 920 30 0 0 {name=l33 lab=TB}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=VCMR}
C {lab_pin.sym} 920 0 0 0 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l36 lab=TA}
C {lab_pin.sym} 420 230 0 0 {name=l37 lab=TAS}
C {lab_pin.sym} 380 200 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 420 200 0 0 {name=l39 lab=VSS}
T {series switch} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MTAT l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l40 lab=TAS}
C {lab_pin.sym} 420 430 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=NB}
C {lab_pin.sym} 420 400 0 0 {name=l43 lab=VSS}
T {2 unit tail} 440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l44 lab=TB}
C {lab_pin.sym} 820 230 0 0 {name=l45 lab=TBS}
C {lab_pin.sym} 780 200 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 820 200 0 0 {name=l47 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MTBT l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l48 lab=TBS}
C {lab_pin.sym} 820 430 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 820 400 0 0 {name=l51 lab=VSS}
T {2 unit tail} 840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MPD l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l52 lab=VBL}
C {lab_pin.sym} 1120 -30 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l54 lab=VBL}
C {lab_pin.sym} 1120 0 0 0 {name=l55 lab=VDD}
T {2 uA at balance, bleeders mirror it} 1140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l56 lab=VBL}
C {lab_pin.sym} 1320 -30 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 1320 0 0 0 {name=l59 lab=VDD}
T {holds the bleeders off while EN is low} 1340 40 0 0 0.2 0.2 {}
