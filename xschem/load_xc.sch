v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Cancelled load: diodes M5, M8 against cross-coupled M6, M7} -160 -300 0 0 0.3 0.3 {}
T {W/L a third of the replica's, so each side carries about 12 nA and its 2 f0 current stays small} -160 -250 0 0 0.2 0.2 {}
T {cross W = 0.8 of diode W: gm_x/gm_d = 0.8, held under 0.9} -160 -225 0 0 0.2 0.2 {}
T {diode A, about 12 nA} 30 50 0 0 0.2 0.2 {}
T {cross into A} 290 50 0 1 0.2 0.2 {}
T {cross into B} 510 50 0 0 0.2 0.2 {}
T {diode B} 770 50 0 1 0.2 0.2 {}
N -160 -140 20 -140 {lab=VDD}
N 20 -140 100 -140 {lab=VDD}
N 100 -140 220 -140 {lab=VDD}
N 220 -140 300 -140 {lab=VDD}
N 300 -140 500 -140 {lab=VDD}
N 500 -140 580 -140 {lab=VDD}
N 580 -140 700 -140 {lab=VDD}
N 700 -140 780 -140 {lab=VDD}
N 20 -30 20 -140 {lab=VDD}
N 20 0 100 0 {lab=VDD}
N 100 0 100 -140 {lab=VDD}
N 300 -30 300 -140 {lab=VDD}
N 300 0 220 0 {lab=VDD}
N 220 0 220 -140 {lab=VDD}
N 500 -30 500 -140 {lab=VDD}
N 500 0 580 0 {lab=VDD}
N 580 0 580 -140 {lab=VDD}
N 780 -30 780 -140 {lab=VDD}
N 780 0 700 0 {lab=VDD}
N 700 0 700 -140 {lab=VDD}
N -20 0 -40 0 {lab=A}
N -40 0 -40 80 {lab=A}
N -40 80 20 80 {lab=A}
N 820 0 840 0 {lab=B}
N 840 0 840 80 {lab=B}
N 840 80 780 80 {lab=B}
N 20 30 20 80 {lab=A}
N 20 80 20 160 {lab=A}
N 300 30 300 110 {lab=A}
N 300 110 300 160 {lab=A}
N 500 30 500 80 {lab=B}
N 500 80 500 160 {lab=B}
N 780 30 780 80 {lab=B}
N 780 80 780 160 {lab=B}
N -160 160 20 160 {lab=A}
N 20 160 300 160 {lab=A}
N 500 160 780 160 {lab=B}
N 780 160 940 160 {lab=B}
N 340 0 370 0 {lab=B}
N 370 0 370 80 {lab=B}
N 370 80 500 80 {lab=B}
N 460 0 430 0 {lab=A}
N 430 0 430 110 {lab=A}
N 430 110 300 110 {lab=A}
C {iopin.sym} -160 -140 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 160 0 1 {name=p2 lab=A}
C {iopin.sym} 940 160 0 0 {name=p3 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 1 {name=M6 l=30u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M7 l=30u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 1 {name=M8 l=30u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
