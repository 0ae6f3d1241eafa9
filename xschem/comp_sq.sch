v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Comparator with hysteresis squaring OUT0 against OUT180, SQ low in power-down} -720 -760 0 0 0.3 0.3 {}
T {EN inverter, L 0.5} -470 -335 0 0 0.2 0.2 {}
T {um for low PMOS} -470 -317 0 0 0.2 0.2 {}
T {leakage} -470 -299 0 0 0.2 0.2 {}
T {EN inverter, short} -505 205 0 1 0.2 0.2 {}
T {NMOS leaks least} -505 223 0 1 0.2 0.2 {}
T {supply switch of the loads} -200 -640 0 0 0.2 0.2 {}
T {and second stage} -200 -622 0 0 0.2 0.2 {}
T {diode for the 1 uA} -155 205 0 0 0.2 0.2 {}
T {from bias_cgm} -155 223 0 0 0.2 0.2 {}
T {1 uA tail, 1:1 with} 410 205 0 0 0.2 0.2 {}
T {MB1} 410 223 0 0 0.2 0.2 {}
T {opens the tail with EN} 375 345 0 1 0.2 0.2 {}
T {low} 375 363 0 1 0.2 0.2 {}
T {weak inversion, under 20} 30 45 0 0 0.2 0.2 {}
T {fF at the input} 30 63 0 0 0.2 0.2 {}
T {matched to MI1} 770 45 0 1 0.2 0.2 {}
T {diode load, wide to} 30 -335 0 0 0.2 0.2 {}
T {lift the drains at} 30 -317 0 0 0.2 0.2 {}
T {high common mode} 30 -299 0 0 0.2 0.2 {}
T {diode load, matched} 770 -335 0 1 0.2 0.2 {}
T {to ML1} 770 -317 0 1 0.2 0.2 {}
T {cross pair ML3, ML4: 12 to 10 fingers} 260 -480 0 0 0.2 0.2 {}
T {sets about 6 mV of hysteresis} 260 -462 0 0 0.2 0.2 {}
T {copies the diode} 1110 -335 0 0 0.2 0.2 {}
T {current of ML2} 1110 -317 0 0 0.2 0.2 {}
T {copies the diode} 1410 -335 0 0 0.2 0.2 {}
T {current of ML1} 1410 -317 0 0 0.2 0.2 {}
T {NMOS mirror} 1125 205 0 0 0.2 0.2 {}
T {diode} 1125 223 0 0 0.2 0.2 {}
T {NMOS mirror, 1:1} 1375 205 0 1 0.2 0.2 {}
T {with MS3} 1375 223 0 1 0.2 0.2 {}
T {holds the buffer} 1555 205 0 1 0.2 0.2 {}
T {input low with EN} 1555 223 0 1 0.2 0.2 {}
T {low} 1555 241 0 1 0.2 0.2 {}
T {first inverter} 1810 -335 0 0 0.2 0.2 {}
T {first inverter} 1775 205 0 1 0.2 0.2 {}
T {output inverter, 1 ns} 2050 -335 0 0 0.2 0.2 {}
T {edges into 20 fF, L} 2050 -317 0 0 0.2 0.2 {}
T {0.25 um for leakage} 2050 -299 0 0 0.2 0.2 {}
T {output inverter, holds} 2015 205 0 1 0.2 0.2 {}
T {SQ low in power-down} 2015 223 0 1 0.2 0.2 {}
N -720 -600 -480 -600 {lab=VDD}
N -480 -600 -420 -600 {lab=VDD}
N -420 -600 -240 -600 {lab=VDD}
N -240 -600 -180 -600 {lab=VDD}
N -180 -600 1800 -600 {lab=VDD}
N 1800 -600 1860 -600 {lab=VDD}
N 1860 -600 2040 -600 {lab=VDD}
N 2040 -600 2100 -600 {lab=VDD}
N -720 440 -480 440 {lab=VSS}
N -480 440 -420 440 {lab=VSS}
N -420 440 -240 440 {lab=VSS}
N -240 440 -180 440 {lab=VSS}
N -180 440 400 440 {lab=VSS}
N 400 440 460 440 {lab=VSS}
N 460 440 1040 440 {lab=VSS}
N 1040 440 1100 440 {lab=VSS}
N 1100 440 1400 440 {lab=VSS}
N 1400 440 1460 440 {lab=VSS}
N 1460 440 1580 440 {lab=VSS}
N 1580 440 1640 440 {lab=VSS}
N 1640 440 1800 440 {lab=VSS}
N 1800 440 1860 440 {lab=VSS}
N 1860 440 2040 440 {lab=VSS}
N 2040 440 2100 440 {lab=VSS}
N -240 -580 -240 -600 {lab=VDD}
N -240 -520 -240 -500 {lab=VDD_SW}
N -240 -500 -140 -500 {lab=VDD_SW}
N -140 -500 20 -500 {lab=VDD_SW}
N 20 -500 300 -500 {lab=VDD_SW}
N 300 -500 500 -500 {lab=VDD_SW}
N 500 -500 780 -500 {lab=VDD_SW}
N 780 -500 1100 -500 {lab=VDD_SW}
N 1100 -500 1400 -500 {lab=VDD_SW}
N -240 -550 -180 -550 {lab=VDD}
N -180 -550 -180 -600 {lab=VDD}
N -720 -120 -560 -120 {lab=EN}
N -520 -380 -560 -380 {lab=EN}
N -560 -380 -560 -120 {lab=EN}
N -560 -120 -560 160 {lab=EN}
N -560 160 -520 160 {lab=EN}
N -480 -350 -480 -120 {lab=EN_B}
N -480 -120 -480 130 {lab=EN_B}
N -480 -120 -400 -120 {lab=EN_B}
N -400 -120 -360 -120 {lab=EN_B}
N -360 -120 -360 -550 {lab=EN_B}
N -360 -550 -280 -550 {lab=EN_B}
N -480 -410 -480 -600 {lab=VDD}
N -480 190 -480 440 {lab=VSS}
N -480 -380 -420 -380 {lab=VDD}
N -420 -380 -420 -600 {lab=VDD}
N -480 160 -420 160 {lab=VSS}
N -420 160 -420 440 {lab=VSS}
N -300 100 -180 100 {lab=IB}
N -180 100 -180 130 {lab=IB}
N -140 160 -100 160 {lab=IB}
N -100 160 -100 100 {lab=IB}
N -100 100 -180 100 {lab=IB}
N -100 160 360 160 {lab=IB}
N -180 190 -180 440 {lab=VSS}
N -180 160 -240 160 {lab=VSS}
N -240 160 -240 440 {lab=VSS}
N 400 190 400 230 {lab=TAIL_SW}
N 400 230 400 270 {lab=TAIL_SW}
N 400 330 400 440 {lab=VSS}
N 400 160 460 160 {lab=VSS}
N 400 300 460 300 {lab=VSS}
N 460 300 460 440 {lab=VSS}
N -300 0 -20 0 {lab=INP}
N 940 0 820 0 {lab=INN}
N 20 30 20 80 {lab=TAIL}
N 20 80 200 80 {lab=TAIL}
N 200 80 400 80 {lab=TAIL}
N 400 80 780 80 {lab=TAIL}
N 780 80 780 30 {lab=TAIL}
N 400 80 400 130 {lab=TAIL}
N 20 0 300 0 {lab=VSS}
N 300 0 780 0 {lab=VSS}
N 20 -410 20 -500 {lab=VDD_SW}
N 20 -350 20 -300 {lab=DRAIN_P}
N 20 -300 20 -220 {lab=DRAIN_P}
N 300 -410 300 -500 {lab=VDD_SW}
N 300 -350 300 -270 {lab=DRAIN_P}
N 300 -270 300 -220 {lab=DRAIN_P}
N 500 -410 500 -500 {lab=VDD_SW}
N 500 -350 500 -300 {lab=DRAIN_N}
N 500 -300 500 -220 {lab=DRAIN_N}
N 780 -410 780 -500 {lab=VDD_SW}
N 780 -350 780 -300 {lab=DRAIN_N}
N 780 -300 780 -220 {lab=DRAIN_N}
N -20 -380 -40 -380 {lab=DRAIN_P}
N -40 -380 -40 -300 {lab=DRAIN_P}
N -40 -300 20 -300 {lab=DRAIN_P}
N 820 -380 840 -380 {lab=DRAIN_N}
N 840 -380 840 -300 {lab=DRAIN_N}
N 840 -300 780 -300 {lab=DRAIN_N}
N 340 -380 370 -380 {lab=DRAIN_N}
N 370 -380 370 -300 {lab=DRAIN_N}
N 370 -300 500 -300 {lab=DRAIN_N}
N 460 -380 430 -380 {lab=DRAIN_P}
N 430 -380 430 -270 {lab=DRAIN_P}
N 430 -270 300 -270 {lab=DRAIN_P}
N 20 -220 160 -220 {lab=DRAIN_P}
N 160 -220 300 -220 {lab=DRAIN_P}
N 500 -220 640 -220 {lab=DRAIN_N}
N 640 -220 780 -220 {lab=DRAIN_N}
N 20 -220 20 -150 {lab=DRAIN_P}
N 20 -150 20 -30 {lab=DRAIN_P}
N 780 -220 780 -190 {lab=DRAIN_N}
N 780 -190 780 -30 {lab=DRAIN_N}
N 20 -380 80 -380 {lab=VDD}
N 300 -380 240 -380 {lab=VDD}
N 500 -380 560 -380 {lab=VDD}
N 780 -380 720 -380 {lab=VDD}
N 1100 -410 1100 -500 {lab=VDD_SW}
N 1400 -410 1400 -500 {lab=VDD_SW}
N 780 -190 1020 -190 {lab=DRAIN_N}
N 1020 -190 1020 -380 {lab=DRAIN_N}
N 1020 -380 1060 -380 {lab=DRAIN_N}
N 20 -150 1320 -150 {lab=DRAIN_P}
N 1320 -150 1320 -380 {lab=DRAIN_P}
N 1320 -380 1360 -380 {lab=DRAIN_P}
N 1100 -350 1100 100 {lab=MIRROR}
N 1100 100 1100 130 {lab=MIRROR}
N 1140 160 1200 160 {lab=MIRROR}
N 1200 160 1280 160 {lab=MIRROR}
N 1280 160 1360 160 {lab=MIRROR}
N 1200 160 1200 100 {lab=MIRROR}
N 1200 100 1100 100 {lab=MIRROR}
N 1400 -350 1400 0 {lab=STAGE2}
N 1400 0 1400 130 {lab=STAGE2}
N 1400 0 1500 0 {lab=STAGE2}
N 1500 0 1580 0 {lab=STAGE2}
N 1580 0 1580 130 {lab=STAGE2}
N 1100 190 1100 440 {lab=VSS}
N 1400 190 1400 440 {lab=VSS}
N 1580 190 1580 440 {lab=VSS}
N 1100 -380 1160 -380 {lab=VDD}
N 1400 -380 1460 -380 {lab=VDD}
N 1100 160 1040 160 {lab=VSS}
N 1040 160 1040 440 {lab=VSS}
N 1400 160 1460 160 {lab=VSS}
N 1460 160 1460 440 {lab=VSS}
N 1580 160 1640 160 {lab=VSS}
N 1640 160 1640 440 {lab=VSS}
N 1580 0 1740 0 {lab=STAGE2}
N 1760 -380 1740 -380 {lab=STAGE2}
N 1740 -380 1740 0 {lab=STAGE2}
N 1740 0 1740 160 {lab=STAGE2}
N 1740 160 1760 160 {lab=STAGE2}
N 1800 -350 1800 40 {lab=SQ_B}
N 1800 40 1800 130 {lab=SQ_B}
N 1800 40 1900 40 {lab=SQ_B}
N 1900 40 1980 40 {lab=SQ_B}
N 2000 -380 1980 -380 {lab=SQ_B}
N 1980 -380 1980 40 {lab=SQ_B}
N 1980 40 1980 160 {lab=SQ_B}
N 1980 160 2000 160 {lab=SQ_B}
N 2040 -350 2040 40 {lab=SQ}
N 2040 40 2040 130 {lab=SQ}
N 2040 40 2300 40 {lab=SQ}
N 1800 -410 1800 -600 {lab=VDD}
N 1800 -380 1860 -380 {lab=VDD}
N 1860 -380 1860 -600 {lab=VDD}
N 2040 -410 2040 -600 {lab=VDD}
N 2040 -380 2100 -380 {lab=VDD}
N 2100 -380 2100 -600 {lab=VDD}
N 1800 190 1800 440 {lab=VSS}
N 1800 160 1860 160 {lab=VSS}
N 1860 160 1860 440 {lab=VSS}
N 2040 190 2040 440 {lab=VSS}
N 2040 160 2100 160 {lab=VSS}
N 2100 160 2100 440 {lab=VSS}
C {iopin.sym} -720 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} -720 440 0 1 {name=p2 lab=VSS}
C {ipin.sym} -720 -120 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 100 0 1 {name=p4 lab=IB}
C {ipin.sym} -300 0 0 0 {name=p5 lab=INP}
C {ipin.sym} 940 0 0 1 {name=p6 lab=INN}
C {opin.sym} 2300 40 0 0 {name=p7 lab=SQ}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -380 0 0 {name=MEN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 160 0 0 {name=MEN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -550 0 0 {name=MSW l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 160 0 1 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 160 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 300 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 1 {name=MI2 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=ML1 l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -380 0 1 {name=ML3 l=2u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -380 0 0 {name=ML4 l=2u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -380 0 1 {name=ML2 l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -380 0 0 {name=MS2 l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -380 0 0 {name=MS1 l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 160 0 1 {name=MS3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 160 0 0 {name=MS4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 160 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -380 0 0 {name=MO1 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 160 0 0 {name=MO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -380 0 0 {name=MO3 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 160 0 0 {name=MO4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -140 -500 0 0 {name=l1 lab=VDD_SW}
C {lab_wire.sym} -400 -120 0 0 {name=l2 lab=EN_B}
C {lab_wire.sym} 400 230 0 0 {name=l3 lab=TAIL_SW}
C {lab_pin.sym} 360 300 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 460 160 0 1 {name=l5 lab=VSS}
C {lab_wire.sym} 200 80 0 0 {name=l6 lab=TAIL}
C {lab_wire.sym} 300 0 0 0 {name=l7 lab=VSS}
C {lab_wire.sym} 160 -220 0 0 {name=l8 lab=DRAIN_P}
C {lab_wire.sym} 640 -220 0 0 {name=l9 lab=DRAIN_N}
C {lab_pin.sym} 80 -380 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 240 -380 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 560 -380 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 720 -380 0 0 {name=l13 lab=VDD}
C {lab_wire.sym} 1280 160 0 0 {name=l14 lab=MIRROR}
C {lab_wire.sym} 1500 0 0 0 {name=l15 lab=STAGE2}
C {lab_pin.sym} 1540 160 0 0 {name=l16 lab=EN_B}
C {lab_pin.sym} 1160 -380 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1460 -380 0 1 {name=l18 lab=VDD}
C {lab_wire.sym} 1900 40 0 0 {name=l19 lab=SQ_B}
