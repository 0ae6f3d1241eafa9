v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias in weak inversion with start-up, BIAS_OK and five 1 uA outputs} -240 -760 0 0 0.3 0.3 {}
T {EN inverter, L 0.5} 30 -355 0 0 0.2 0.2 {}
T {um for low PMOS} 30 -337 0 0 0.2 0.2 {}
T {leakage} 30 -319 0 0 0.2 0.2 {}
T {EN inverter, short} -5 205 0 1 0.2 0.2 {}
T {NMOS leaks least} -5 223 0 1 0.2 0.2 {}
T {supply switch of every PMOS branch,} 340 -640 0 0 0.2 0.2 {}
T {2 nA off at ff 85 C, 6 mV drop on} 340 -622 0 0 0.2 0.2 {}
T {core mirror diode, 0.5} 510 -355 0 1 0.2 0.2 {}
T {uA, unit of the outputs} 510 -337 0 1 0.2 0.2 {}
T {core mirror, 1:1 with} 830 -355 0 0 0.2 0.2 {}
T {MP1} 830 -337 0 0 0.2 0.2 {}
T {K = 8 times MN1, I R = n} 510 205 0 1 0.2 0.2 {}
T {Vt ln 8} 510 223 0 1 0.2 0.2 {}
T {core diode, W/L 10, weak} 795 205 0 1 0.2 0.2 {}
T {inversion at 0.5 uA} 795 223 0 1 0.2 0.2 {}
T {sets the unit, 143 kOhm} 410 290 0 1 0.2 0.2 {}
T {for 1.0 uA out at tt} 410 308 0 1 0.2 0.2 {}
T {W/L 1/32, VSG 0.24 V above} 1110 -355 0 0 0.2 0.2 {}
T {the mirrors, so MO keeps} 1110 -337 0 0 0.2 0.2 {}
T {0.26 V} 1110 -319 0 0 0.2 0.2 {}
T {quarter copy of MN1 feeds} 1075 205 0 1 0.2 0.2 {}
T {the cascode bias} 1075 223 0 1 0.2 0.2 {}
T {weak pull-up, about 70} 1410 -355 0 0 0.2 0.2 {}
T {nA with MSU2} 1410 -337 0 0 0.2 0.2 {}
T {second half of the} 1410 -215 0 0 0.2 0.2 {}
T {weak pull-up} 1410 -197 0 0 0.2 0.2 {}
T {senses the core, sinks} 1410 200 0 0 0.2 0.2 {}
T {0.25 uA when it runs} 1410 218 0 0 0.2 0.2 {}
T {opens the sense with} 1375 345 0 1 0.2 0.2 {}
T {EN low} 1375 363 0 1 0.2 0.2 {}
T {kicks the core, short} 1615 345 0 1 0.2 0.2 {}
T {for low leakage when} 1615 363 0 1 0.2 0.2 {}
T {off} 1615 381 0 1 0.2 0.2 {}
T {replica output at 0.5} 1930 -355 0 0 0.2 0.2 {}
T {uA} 1930 -337 0 0 0.2 0.2 {}
T {replica cascode, so} 1930 -215 0 0 0.2 0.2 {}
T {the flag waits for} 1930 -197 0 0 0.2 0.2 {}
T {output headroom} 1930 -179 0 0 0.2 0.2 {}
T {half the replica} 1930 200 0 0 0.2 0.2 {}
T {current, sets the} 1930 218 0 0 0.2 0.2 {}
T {flag threshold} 1930 236 0 0 0.2 0.2 {}
T {opens the threshold} 1895 345 0 1 0.2 0.2 {}
T {sink with EN low} 1895 363 0 1 0.2 0.2 {}
T {holds the flag low} 2195 205 0 1 0.2 0.2 {}
T {while the kick is} 2195 223 0 1 0.2 0.2 {}
T {on} 2195 241 0 1 0.2 0.2 {}
T {sense inverter} 2410 -215 0 0 0.2 0.2 {}
T {sense inverter} 2375 205 0 1 0.2 0.2 {}
T {NOR of SENSE_B and} 2690 -355 0 0 0.2 0.2 {}
T {EN_B drives BIAS_OK} 2690 -337 0 0 0.2 0.2 {}
T {NOR, L 0.35 um for low} 2690 -215 0 0 0.2 0.2 {}
T {leakage} 2690 -197 0 0 0.2 0.2 {}
T {NOR pull-down} 2655 205 0 1 0.2 0.2 {}
T {NOR pull-down, low} 2925 205 0 0 0.2 0.2 {}
T {with EN low} 2925 223 0 0 0.2 0.2 {}
T {output mirror, 2 units} 3250 -355 0 0 0.2 0.2 {}
T {of MP1 for 1.0 uA} 3250 -337 0 0 0.2 0.2 {}
T {output cascode, holds} 3250 -215 0 0 0.2 0.2 {}
T {2% from 0.25 V to VDD} 3250 -197 0 0 0.2 0.2 {}
T {- 0.35 V} 3250 -179 0 0 0.2 0.2 {}
T {output mirror, 2 units} 3510 -355 0 0 0.2 0.2 {}
T {of MP1 for 1.0 uA} 3510 -337 0 0 0.2 0.2 {}
T {output cascode, holds} 3510 -215 0 0 0.2 0.2 {}
T {2% from 0.25 V to VDD} 3510 -197 0 0 0.2 0.2 {}
T {- 0.35 V} 3510 -179 0 0 0.2 0.2 {}
T {output mirror, 2 units} 3770 -355 0 0 0.2 0.2 {}
T {of MP1 for 1.0 uA} 3770 -337 0 0 0.2 0.2 {}
T {output cascode, holds} 3770 -215 0 0 0.2 0.2 {}
T {2% from 0.25 V to VDD} 3770 -197 0 0 0.2 0.2 {}
T {- 0.35 V} 3770 -179 0 0 0.2 0.2 {}
T {output mirror, 2 units} 4030 -355 0 0 0.2 0.2 {}
T {of MP1 for 1.0 uA} 4030 -337 0 0 0.2 0.2 {}
T {output cascode, holds} 4030 -215 0 0 0.2 0.2 {}
T {2% from 0.25 V to VDD} 4030 -197 0 0 0.2 0.2 {}
T {- 0.35 V} 4030 -179 0 0 0.2 0.2 {}
T {output mirror, 2 units} 4290 -355 0 0 0.2 0.2 {}
T {of MP1 for 1.0 uA} 4290 -337 0 0 0.2 0.2 {}
T {output cascode, holds} 4290 -215 0 0 0.2 0.2 {}
T {2% from 0.25 V to VDD} 4290 -197 0 0 0.2 0.2 {}
T {- 0.35 V} 4290 -179 0 0 0.2 0.2 {}
N -240 -600 20 -600 {lab=VDD}
N 20 -600 100 -600 {lab=VDD}
N 100 -600 300 -600 {lab=VDD}
N 300 -600 380 -600 {lab=VDD}
N 380 -600 1400 -600 {lab=VDD}
N 1400 -600 1480 -600 {lab=VDD}
N 1480 -600 2400 -600 {lab=VDD}
N 2400 -600 2480 -600 {lab=VDD}
N 2480 -600 2680 -600 {lab=VDD}
N 2680 -600 2760 -600 {lab=VDD}
N -240 440 20 440 {lab=VSS}
N 20 440 100 440 {lab=VSS}
N 100 440 520 440 {lab=VSS}
N 520 440 820 440 {lab=VSS}
N 820 440 900 440 {lab=VSS}
N 900 440 1100 440 {lab=VSS}
N 1100 440 1180 440 {lab=VSS}
N 1180 440 1400 440 {lab=VSS}
N 1400 440 1480 440 {lab=VSS}
N 1480 440 1640 440 {lab=VSS}
N 1640 440 1720 440 {lab=VSS}
N 1720 440 1920 440 {lab=VSS}
N 1920 440 2000 440 {lab=VSS}
N 2000 440 2220 440 {lab=VSS}
N 2220 440 2300 440 {lab=VSS}
N 2300 440 2400 440 {lab=VSS}
N 2400 440 2480 440 {lab=VSS}
N 2480 440 2680 440 {lab=VSS}
N 2680 440 2760 440 {lab=VSS}
N 2760 440 2820 440 {lab=VSS}
N 2820 440 2900 440 {lab=VSS}
N 300 -580 300 -600 {lab=VDD}
N 300 -520 300 -500 {lab=VDD_SW}
N 300 -500 420 -500 {lab=VDD_SW}
N 420 -500 520 -500 {lab=VDD_SW}
N 520 -500 820 -500 {lab=VDD_SW}
N 820 -500 1100 -500 {lab=VDD_SW}
N 1100 -500 1920 -500 {lab=VDD_SW}
N 1920 -500 3240 -500 {lab=VDD_SW}
N 3240 -500 3500 -500 {lab=VDD_SW}
N 3500 -500 3760 -500 {lab=VDD_SW}
N 3760 -500 4020 -500 {lab=VDD_SW}
N 4020 -500 4280 -500 {lab=VDD_SW}
N 300 -550 380 -550 {lab=VDD}
N 380 -550 380 -600 {lab=VDD}
N -240 -120 -60 -120 {lab=EN}
N -20 -400 -60 -400 {lab=EN}
N -60 -400 -60 -120 {lab=EN}
N -60 -120 -60 160 {lab=EN}
N -60 160 -20 160 {lab=EN}
N 20 -370 20 -120 {lab=EN_B}
N 20 -120 20 130 {lab=EN_B}
N 20 -120 120 -120 {lab=EN_B}
N 120 -120 200 -120 {lab=EN_B}
N 200 -120 200 -550 {lab=EN_B}
N 200 -550 260 -550 {lab=EN_B}
N 20 -430 20 -600 {lab=VDD}
N 20 190 20 440 {lab=VSS}
N 20 -400 100 -400 {lab=VDD}
N 100 -400 100 -600 {lab=VDD}
N 20 160 100 160 {lab=VSS}
N 100 160 100 440 {lab=VSS}
N 560 -400 620 -400 {lab=GATE_P}
N 620 -400 720 -400 {lab=GATE_P}
N 720 -400 780 -400 {lab=GATE_P}
N 620 -400 620 -340 {lab=GATE_P}
N 620 -340 520 -340 {lab=GATE_P}
N 520 -370 520 -340 {lab=GATE_P}
N 520 -340 520 130 {lab=GATE_P}
N 820 -370 820 100 {lab=GATE_N}
N 820 100 820 130 {lab=GATE_N}
N 560 160 640 160 {lab=GATE_N}
N 640 160 720 160 {lab=GATE_N}
N 720 160 780 160 {lab=GATE_N}
N 720 160 720 100 {lab=GATE_N}
N 720 100 820 100 {lab=GATE_N}
N 520 190 520 268 {lab=DEGEN}
N 520 268 520 270 {lab=DEGEN}
N 520 330 520 440 {lab=VSS}
N 820 190 820 440 {lab=VSS}
N 520 -430 520 -500 {lab=VDD_SW}
N 820 -430 820 -500 {lab=VDD_SW}
N 520 -400 440 -400 {lab=VDD}
N 820 -400 900 -400 {lab=VDD}
N 520 160 440 160 {lab=VSS}
N 820 160 900 160 {lab=VSS}
N 900 160 900 440 {lab=VSS}
N 1100 -430 1100 -500 {lab=VDD_SW}
N 1100 -370 1100 -340 {lab=CASCODE}
N 1100 -340 1100 0 {lab=CASCODE}
N 1100 0 1100 130 {lab=CASCODE}
N 1060 -400 1040 -400 {lab=CASCODE}
N 1040 -400 1040 -340 {lab=CASCODE}
N 1040 -340 1100 -340 {lab=CASCODE}
N 1100 190 1100 440 {lab=VSS}
N 1100 -400 1180 -400 {lab=VDD}
N 1100 160 1180 160 {lab=VSS}
N 1180 160 1180 440 {lab=VSS}
N 1400 -430 1400 -600 {lab=VDD}
N 1400 -370 1400 -330 {lab=START_PU}
N 1400 -330 1400 -290 {lab=START_PU}
N 1400 -230 1400 0 {lab=START}
N 1400 0 1400 130 {lab=START}
N 1400 190 1400 230 {lab=START_SW}
N 1400 230 1400 270 {lab=START_SW}
N 1400 330 1400 440 {lab=VSS}
N 1360 -400 1320 -400 {lab=VSS}
N 1320 -400 1320 -330 {lab=VSS}
N 1320 -330 1320 -260 {lab=VSS}
N 1320 -260 1360 -260 {lab=VSS}
N 1400 0 1480 0 {lab=START}
N 1480 0 1560 0 {lab=START}
N 1560 0 1560 300 {lab=START}
N 1560 300 1600 300 {lab=START}
N 1640 270 1640 220 {lab=GATE_P}
N 1640 330 1640 440 {lab=VSS}
N 1400 -400 1480 -400 {lab=VDD}
N 1480 -400 1480 -600 {lab=VDD}
N 1400 -260 1480 -260 {lab=VDD}
N 1400 160 1480 160 {lab=VSS}
N 1400 300 1480 300 {lab=VSS}
N 1480 300 1480 440 {lab=VSS}
N 1640 300 1720 300 {lab=VSS}
N 1720 300 1720 440 {lab=VSS}
N 1920 -430 1920 -500 {lab=VDD_SW}
N 1920 -370 1920 -330 {lab=REPLICA}
N 1920 -330 1920 -290 {lab=REPLICA}
N 1920 -230 1920 0 {lab=SENSE}
N 1920 0 1920 130 {lab=SENSE}
N 1920 190 1920 230 {lab=SENSE_SW}
N 1920 230 1920 270 {lab=SENSE_SW}
N 1920 330 1920 440 {lab=VSS}
N 1920 0 2020 0 {lab=SENSE}
N 2020 0 2220 0 {lab=SENSE}
N 2220 0 2220 130 {lab=SENSE}
N 2220 190 2220 440 {lab=VSS}
N 1920 -400 2000 -400 {lab=VDD}
N 1920 -260 2000 -260 {lab=VDD}
N 1920 160 2000 160 {lab=VSS}
N 1920 300 2000 300 {lab=VSS}
N 2000 300 2000 440 {lab=VSS}
N 2220 160 2300 160 {lab=VSS}
N 2300 160 2300 440 {lab=VSS}
N 2220 0 2320 0 {lab=SENSE}
N 2360 -260 2320 -260 {lab=SENSE}
N 2320 -260 2320 0 {lab=SENSE}
N 2320 0 2320 160 {lab=SENSE}
N 2320 160 2360 160 {lab=SENSE}
N 2400 -230 2400 40 {lab=SENSE_B}
N 2400 40 2400 130 {lab=SENSE_B}
N 2400 -290 2400 -600 {lab=VDD}
N 2400 190 2400 440 {lab=VSS}
N 2400 -260 2480 -260 {lab=VDD}
N 2480 -260 2480 -600 {lab=VDD}
N 2400 160 2480 160 {lab=VSS}
N 2480 160 2480 440 {lab=VSS}
N 2400 40 2480 40 {lab=SENSE_B}
N 2480 40 2560 40 {lab=SENSE_B}
N 2640 -400 2560 -400 {lab=SENSE_B}
N 2560 -400 2560 40 {lab=SENSE_B}
N 2560 40 2560 160 {lab=SENSE_B}
N 2560 160 2640 160 {lab=SENSE_B}
N 2680 -430 2680 -600 {lab=VDD}
N 2680 -370 2680 -330 {lab=FLAG_PU}
N 2680 -330 2680 -290 {lab=FLAG_PU}
N 2680 -230 2680 100 {lab=BIAS_OK}
N 2680 100 2680 130 {lab=BIAS_OK}
N 2680 100 2900 100 {lab=BIAS_OK}
N 2900 100 2900 130 {lab=BIAS_OK}
N 2900 100 4440 100 {lab=BIAS_OK}
N 2680 190 2680 440 {lab=VSS}
N 2900 190 2900 440 {lab=VSS}
N 2680 -400 2760 -400 {lab=VDD}
N 2760 -400 2760 -600 {lab=VDD}
N 2680 -260 2760 -260 {lab=VDD}
N 2680 160 2760 160 {lab=VSS}
N 2760 160 2760 440 {lab=VSS}
N 2900 160 2820 160 {lab=VSS}
N 2820 160 2820 440 {lab=VSS}
N 3240 -430 3240 -500 {lab=VDD_SW}
N 3240 -370 3240 -330 {lab=SOURCE_LL}
N 3240 -330 3240 -290 {lab=SOURCE_LL}
N 3240 -230 3240 -100 {lab=IB_LL}
N 3240 -100 4440 -100 {lab=IB_LL}
N 3240 -400 3300 -400 {lab=VDD}
N 3240 -260 3300 -260 {lab=VDD}
N 3500 -430 3500 -500 {lab=VDD_SW}
N 3500 -370 3500 -330 {lab=SOURCE_LY}
N 3500 -330 3500 -290 {lab=SOURCE_LY}
N 3500 -230 3500 -60 {lab=IB_LY}
N 3500 -60 4440 -60 {lab=IB_LY}
N 3500 -400 3560 -400 {lab=VDD}
N 3500 -260 3560 -260 {lab=VDD}
N 3760 -430 3760 -500 {lab=VDD_SW}
N 3760 -370 3760 -330 {lab=SOURCE_PK}
N 3760 -330 3760 -290 {lab=SOURCE_PK}
N 3760 -230 3760 -20 {lab=IB_PK}
N 3760 -20 4440 -20 {lab=IB_PK}
N 3760 -400 3820 -400 {lab=VDD}
N 3760 -260 3820 -260 {lab=VDD}
N 4020 -430 4020 -500 {lab=VDD_SW}
N 4020 -370 4020 -330 {lab=SOURCE_OTA}
N 4020 -330 4020 -290 {lab=SOURCE_OTA}
N 4020 -230 4020 20 {lab=IB_OTA}
N 4020 20 4440 20 {lab=IB_OTA}
N 4020 -400 4080 -400 {lab=VDD}
N 4020 -260 4080 -260 {lab=VDD}
N 4280 -430 4280 -500 {lab=VDD_SW}
N 4280 -370 4280 -330 {lab=SOURCE_CMP}
N 4280 -330 4280 -290 {lab=SOURCE_CMP}
N 4280 -230 4280 60 {lab=IB_CMP}
N 4280 60 4440 60 {lab=IB_CMP}
N 4280 -400 4340 -400 {lab=VDD}
N 4280 -260 4340 -260 {lab=VDD}
C {iopin.sym} -240 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} -240 440 0 1 {name=p2 lab=VSS}
C {ipin.sym} -240 -120 0 0 {name=p3 lab=EN}
C {opin.sym} 4440 100 0 0 {name=p4 lab=BIAS_OK}
C {iopin.sym} 4440 -100 0 0 {name=p5 lab=IB_LL}
C {iopin.sym} 4440 -60 0 0 {name=p6 lab=IB_LY}
C {iopin.sym} 4440 -20 0 0 {name=p7 lab=IB_PK}
C {iopin.sym} 4440 20 0 0 {name=p8 lab=IB_OTA}
C {iopin.sym} 4440 60 0 0 {name=p9 lab=IB_CMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MEN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MEN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -550 0 0 {name=MSW l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -400 0 1 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 160 0 1 {name=MN2 l=2u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MN1 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 520 300 0 0 {name=R1 w=1e-6 l=550e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -400 0 0 {name=MPB l=16u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=MNB l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -400 0 0 {name=MSU1 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -260 0 0 {name=MSU2 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 160 0 0 {name=MSU3 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 300 0 0 {name=MSU4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 300 0 0 {name=MSU5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -400 0 0 {name=MOK1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -260 0 0 {name=MOK2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 160 0 0 {name=MOK3 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=MOK4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 160 0 0 {name=MOK5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -260 0 0 {name=MOK6 l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 160 0 0 {name=MOK7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -400 0 0 {name=MOK8 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -260 0 0 {name=MOK9 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 160 0 0 {name=MOK10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 160 0 1 {name=MOK11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 -400 0 0 {name=MO1 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 -400 0 0 {name=MO2 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 -400 0 0 {name=MO3 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -400 0 0 {name=MO4 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 -400 0 0 {name=MO5 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 -260 0 0 {name=MC1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 -260 0 0 {name=MC2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 -260 0 0 {name=MC3 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -260 0 0 {name=MC4 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 -260 0 0 {name=MC5 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 420 -500 0 0 {name=l1 lab=VDD_SW}
C {lab_wire.sym} 120 -120 0 0 {name=l2 lab=EN_B}
C {lab_wire.sym} 720 -400 0 0 {name=l3 lab=GATE_P}
C {lab_wire.sym} 640 160 0 0 {name=l4 lab=GATE_N}
C {lab_wire.sym} 520 268 0 0 {name=l5 lab=DEGEN}
C {lab_pin.sym} 440 -400 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 900 -400 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 440 160 0 0 {name=l8 lab=VSS}
C {lab_wire.sym} 1100 0 0 0 {name=l9 lab=CASCODE}
C {lab_pin.sym} 1060 160 0 0 {name=l10 lab=GATE_N}
C {lab_pin.sym} 1180 -400 0 1 {name=l11 lab=VDD}
C {lab_wire.sym} 1400 -330 0 0 {name=l12 lab=START_PU}
C {lab_wire.sym} 1400 230 0 0 {name=l13 lab=START_SW}
C {lab_pin.sym} 1320 -330 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1360 160 0 0 {name=l15 lab=GATE_N}
C {lab_pin.sym} 1360 300 0 0 {name=l16 lab=EN}
C {lab_wire.sym} 1480 0 0 0 {name=l17 lab=START}
C {lab_pin.sym} 1640 220 0 1 {name=l18 lab=GATE_P}
C {lab_pin.sym} 1480 -260 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1480 160 0 1 {name=l20 lab=VSS}
C {lab_wire.sym} 1920 -330 0 0 {name=l21 lab=REPLICA}
C {lab_wire.sym} 1920 230 0 0 {name=l22 lab=SENSE_SW}
C {lab_pin.sym} 1880 -400 0 0 {name=l23 lab=GATE_P}
C {lab_pin.sym} 1880 -260 0 0 {name=l24 lab=CASCODE}
C {lab_pin.sym} 1880 160 0 0 {name=l25 lab=GATE_N}
C {lab_pin.sym} 1880 300 0 0 {name=l26 lab=EN}
C {lab_wire.sym} 2020 0 0 0 {name=l27 lab=SENSE}
C {lab_pin.sym} 2180 160 0 0 {name=l28 lab=START}
C {lab_pin.sym} 2000 -400 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 2000 -260 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 2000 160 0 1 {name=l31 lab=VSS}
C {lab_wire.sym} 2480 40 0 0 {name=l32 lab=SENSE_B}
C {lab_wire.sym} 2680 -330 0 0 {name=l33 lab=FLAG_PU}
C {lab_pin.sym} 2640 -260 0 0 {name=l34 lab=EN_B}
C {lab_pin.sym} 2940 160 0 1 {name=l35 lab=EN_B}
C {lab_pin.sym} 2760 -260 0 1 {name=l36 lab=VDD}
C {lab_wire.sym} 3240 -330 0 0 {name=l37 lab=SOURCE_LL}
C {lab_pin.sym} 3200 -400 0 0 {name=l38 lab=GATE_P}
C {lab_pin.sym} 3200 -260 0 0 {name=l39 lab=CASCODE}
C {lab_pin.sym} 3300 -400 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 3300 -260 0 1 {name=l41 lab=VDD}
C {lab_wire.sym} 3500 -330 0 0 {name=l42 lab=SOURCE_LY}
C {lab_pin.sym} 3460 -400 0 0 {name=l43 lab=GATE_P}
C {lab_pin.sym} 3460 -260 0 0 {name=l44 lab=CASCODE}
C {lab_pin.sym} 3560 -400 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 3560 -260 0 1 {name=l46 lab=VDD}
C {lab_wire.sym} 3760 -330 0 0 {name=l47 lab=SOURCE_PK}
C {lab_pin.sym} 3720 -400 0 0 {name=l48 lab=GATE_P}
C {lab_pin.sym} 3720 -260 0 0 {name=l49 lab=CASCODE}
C {lab_pin.sym} 3820 -400 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 3820 -260 0 1 {name=l51 lab=VDD}
C {lab_wire.sym} 4020 -330 0 0 {name=l52 lab=SOURCE_OTA}
C {lab_pin.sym} 3980 -400 0 0 {name=l53 lab=GATE_P}
C {lab_pin.sym} 3980 -260 0 0 {name=l54 lab=CASCODE}
C {lab_pin.sym} 4080 -400 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 4080 -260 0 1 {name=l56 lab=VDD}
C {lab_wire.sym} 4280 -330 0 0 {name=l57 lab=SOURCE_CMP}
C {lab_pin.sym} 4240 -400 0 0 {name=l58 lab=GATE_P}
C {lab_pin.sym} 4240 -260 0 0 {name=l59 lab=CASCODE}
C {lab_pin.sym} 4340 -400 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 4340 -260 0 1 {name=l61 lab=VDD}
