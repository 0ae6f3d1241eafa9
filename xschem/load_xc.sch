v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Cancelled load: diodes M5, M8 against cross-coupled M6, M7} -60 -260 0 0 0.3 0.3 {}
T {W/L a third of the replica's, so each side carries about 12 nA and its 2 f0 current stays small} -60 -220 0 0 0.2 0.2 {}
T {cross W = 0.8 of diode W: gm_x/gm_d = 0.8, held under 0.9} -60 -200 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=A}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {diode A, about 12 nA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M6 l=30u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=A}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {cross into A} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M7 l=30u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=B}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
T {cross into B} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M8 l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=B}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=B}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {diode B} 640 40 0 0 0.2 0.2 {}
