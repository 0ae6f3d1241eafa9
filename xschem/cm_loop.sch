v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Common-mode loop: a differential-difference pair senses (INA + INB)/2 against the replica level VCMR} -240 -520 0 0 0.25 0.25 {}
T {and drives the bleeders' gate VBL, so the load current is a fixed share of the node current} -240 -490 0 0 0.25 0.25 {}
T {W/L 1/2 keeps the tail in saturation} -200 30 0 0 0.2 0.2 {}
T {at 1.08 V, 85 C, linear for 75 mV} -200 48 0 0 0.2 0.2 {}
T {reference side} 350 25 0 0 0.2 0.2 {}
T {drives VBL} 350 43 0 0 0.2 0.2 {}
T {series switch} 170 225 0 0 0.2 0.2 {}
T {2 unit tail} 170 345 0 0 0.2 0.2 {}
T {2 unit tail} 890 345 0 0 0.2 0.2 {}
T {replica, 7 load diodes} 580 -160 0 0 0.2 0.2 {}
T {wide at 1/4 unit} 580 -142 0 0 0.2 0.2 {}
T {series switch} 590 225 0 0 0.2 0.2 {}
T {1/4 unit sink} 590 345 0 0 0.2 0.2 {}
T {2 uA at balance,} 230 -330 0 1 0.2 0.2 {}
T {bleeders mirror it} 230 -312 0 1 0.2 0.2 {}
T {holds the bleeders} 760 -330 0 0 0.2 0.2 {}
T {off while EN is low} 760 -312 0 0 0.2 0.2 {}
N -240 -380 20 -380 {lab=VDD}
N 20 -380 380 -380 {lab=VDD}
N 380 -380 440 -380 {lab=VDD}
N 440 -380 490 -380 {lab=VDD}
N 490 -380 640 -380 {lab=VDD}
N 640 -380 720 -380 {lab=VDD}
N 720 -380 1020 -380 {lab=VDD}
N -240 420 160 420 {lab=VSS}
N 160 420 240 420 {lab=VSS}
N 240 420 560 420 {lab=VSS}
N 560 420 640 420 {lab=VSS}
N 640 420 880 420 {lab=VSS}
N 880 420 960 420 {lab=VSS}
N -240 0 -20 0 {lab=INA}
N 20 -30 20 -380 {lab=VDD}
N 20 30 20 90 {lab=TA}
N 20 90 160 90 {lab=TA}
N 160 90 300 90 {lab=TA}
N 300 90 300 30 {lab=TA}
N 160 90 160 150 {lab=TA}
N 160 210 160 240 {lab=TAS}
N 160 240 160 270 {lab=TAS}
N 160 330 160 420 {lab=VSS}
N 20 0 160 0 {lab=VSS}
N 160 0 300 0 {lab=VSS}
N -240 180 120 180 {lab=EN}
N -240 300 120 300 {lab=NB}
N 160 180 240 180 {lab=VSS}
N 160 300 240 300 {lab=VSS}
N 240 300 240 420 {lab=VSS}
N 1240 0 1060 0 {lab=INB}
N 1020 -30 1020 -380 {lab=VDD}
N 740 30 740 90 {lab=TB}
N 740 90 880 90 {lab=TB}
N 880 90 1020 90 {lab=TB}
N 1020 90 1020 30 {lab=TB}
N 880 90 880 150 {lab=TB}
N 880 210 880 240 {lab=TBS}
N 880 240 880 270 {lab=TBS}
N 880 330 880 420 {lab=VSS}
N 740 0 880 0 {lab=VSS}
N 880 0 1020 0 {lab=VSS}
N 880 180 960 180 {lab=VSS}
N 880 300 960 300 {lab=VSS}
N 960 300 960 420 {lab=VSS}
N 490 -150 490 -170 {lab=VDD}
N 490 -170 490 -380 {lab=VDD}
N 490 -120 550 -120 {lab=VDD}
N 550 -120 550 -170 {lab=VDD}
N 550 -170 490 -170 {lab=VDD}
N 450 -120 430 -120 {lab=VCMR}
N 430 -120 430 -60 {lab=VCMR}
N 430 -60 490 -60 {lab=VCMR}
N 490 -90 490 -60 {lab=VCMR}
N 490 -60 490 0 {lab=VCMR}
N 560 0 560 150 {lab=VCMR}
N 340 0 490 0 {lab=VCMR}
N 490 0 560 0 {lab=VCMR}
N 560 0 640 0 {lab=VCMR}
N 640 0 700 0 {lab=VCMR}
N 560 210 560 240 {lab=NR}
N 560 240 560 270 {lab=NR}
N 560 330 560 420 {lab=VSS}
N 560 180 640 180 {lab=VSS}
N 560 300 640 300 {lab=VSS}
N 640 300 640 420 {lab=VSS}
N 300 -30 300 -240 {lab=VBL}
N 300 -240 320 -240 {lab=VBL}
N 320 -240 380 -240 {lab=VBL}
N 380 -240 640 -240 {lab=VBL}
N 640 -240 740 -240 {lab=VBL}
N 740 -240 740 -30 {lab=VBL}
N 740 -240 1240 -240 {lab=VBL}
N 380 -330 380 -380 {lab=VDD}
N 380 -270 380 -240 {lab=VBL}
N 340 -300 320 -300 {lab=VBL}
N 320 -300 320 -240 {lab=VBL}
N 380 -300 440 -300 {lab=VDD}
N 440 -300 440 -380 {lab=VDD}
N 640 -330 640 -380 {lab=VDD}
N 640 -270 640 -240 {lab=VBL}
N 640 -300 720 -300 {lab=VDD}
N 720 -300 720 -380 {lab=VDD}
C {iopin.sym} -240 -380 0 1 {name=p1 lab=VDD}
C {iopin.sym} -240 420 0 1 {name=p2 lab=VSS}
C {ipin.sym} -240 180 0 0 {name=p3 lab=EN}
C {ipin.sym} -240 300 0 0 {name=p4 lab=NB}
C {ipin.sym} -240 0 0 0 {name=p5 lab=INA}
C {ipin.sym} 1240 0 0 1 {name=p6 lab=INB}
C {opin.sym} 1240 -240 0 0 {name=p7 lab=VBL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 1 {name=MA2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 180 0 0 {name=MTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 300 0 0 {name=MTAT l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 1 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 180 0 0 {name=MTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 300 0 0 {name=MTBT l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 470 -120 0 0 {name=MR l=20u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 180 0 0 {name=MRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 300 0 0 {name=MRT l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -300 0 0 {name=MPD l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -300 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 160 90 0 0 {name=l1 lab=TA}
C {lab_wire.sym} 160 240 0 0 {name=l2 lab=TAS}
C {lab_wire.sym} 160 0 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 240 180 0 1 {name=l4 lab=VSS}
C {lab_wire.sym} 880 90 0 0 {name=l5 lab=TB}
C {lab_wire.sym} 880 240 0 0 {name=l6 lab=TBS}
C {lab_wire.sym} 880 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 840 180 0 0 {name=l8 lab=EN}
C {lab_pin.sym} 840 300 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 960 180 0 1 {name=l10 lab=VSS}
C {lab_wire.sym} 640 0 0 0 {name=l11 lab=VCMR}
C {lab_wire.sym} 560 240 0 0 {name=l12 lab=NR}
C {lab_pin.sym} 520 180 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 520 300 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 640 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 600 -300 0 0 {name=l16 lab=EN}
