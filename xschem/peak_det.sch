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
C {ipin.sym} -400 160 0 0 {name=p5 lab=OUT0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=OUT90}
C {ipin.sym} -400 240 0 0 {name=p7 lab=OUT180}
C {ipin.sym} -400 280 0 0 {name=p8 lab=OUT270}
C {ipin.sym} -400 320 0 0 {name=p9 lab=VCM}
C {opin.sym} -400 360 0 0 {name=p10 lab=VDET}
T {power-down} -100 -110 0 0 0.35 0.35 {}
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
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=DA}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {holds the rectifier loop off} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {holds the replica loop off} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MU3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {PMOS bias line to VDD} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {NMOS bias line to VSS} 2060 -60 0 0 0.2 0.2 {}
T {bias, 125 nA units of W 1u L 2u} -100 110 0 0 0.35 0.35 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=MB2 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l33 sig_type=std_logic lab=K2}
C {lab_pin.sym} 780 220 0 1 {name=l34 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 250 0 0 {name=l35 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 820 220 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {same as MB3, and at the same drain voltage} 860 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l37 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1180 220 0 1 {name=l38 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1220 250 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 220 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {switch} 1260 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=MK2 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 0 {name=l41 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1580 220 0 1 {name=l42 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1620 250 0 0 {name=l43 sig_type=std_logic lab=K2}
C {lab_pin.sym} 1620 220 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {four rectifiers wide: holds K2 at X, so MP2 tracks MB3 over the common mode} 1660 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 220 0 0 {name=MB3 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 190 0 0 {name=l45 sig_type=std_logic lab=X}
C {lab_pin.sym} 1980 220 0 1 {name=l46 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2020 250 0 0 {name=l47 sig_type=std_logic lab=SB3}
C {lab_pin.sym} 2020 220 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {250 nA sink at X, equal to MP2} 2060 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l49 sig_type=std_logic lab=SB3}
C {lab_pin.sym} -20 440 0 1 {name=l50 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 470 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {switch} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=MB4 l=2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 410 0 0 {name=l53 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 440 0 1 {name=l54 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 470 0 0 {name=l55 sig_type=std_logic lab=SB4}
C {lab_pin.sym} 420 440 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {625 nA sink at Y: replica 125 nA plus the largest R1 current} 460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 410 0 0 {name=l57 sig_type=std_logic lab=SB4}
C {lab_pin.sym} 780 440 0 1 {name=l58 sig_type=std_logic lab=EN}
C {lab_pin.sym} 820 470 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 440 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {switch} 860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=MP1 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 0 {name=l61 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1180 440 0 1 {name=l62 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 470 0 0 {name=l63 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 440 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {PMOS diode, two units} 1260 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 440 0 0 {name=MQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 410 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 440 0 1 {name=l66 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1620 470 0 0 {name=l67 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1620 440 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {switch} 1660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 440 0 0 {name=MP2 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 410 0 0 {name=l69 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 1980 440 0 1 {name=l70 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2020 470 0 0 {name=l71 sig_type=std_logic lab=DA}
C {lab_pin.sym} 2020 440 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {250 nA into the four rectifiers} 2060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 660 0 1 {name=l74 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 690 0 0 {name=l75 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 20 660 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {switch} 60 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 660 0 0 {name=MP3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l77 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 380 660 0 1 {name=l78 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 690 0 0 {name=l79 sig_type=std_logic lab=DB}
C {lab_pin.sym} 420 660 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {125 nA into the replica: half the rectifier density sets the zero-TC point} 460 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 660 0 0 {name=MQ3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 660 0 1 {name=l82 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 690 0 0 {name=l83 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 820 660 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {switch} 860 600 0 0 0.2 0.2 {}
T {rectifier and replica, weak inversion} -100 770 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MR1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l85 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 880 0 1 {name=l86 sig_type=std_logic lab=OUT0}
C {lab_pin.sym} 20 910 0 0 {name=l87 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 880 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {rectifier, 62 nA mean, under 10 fF at the gate} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 880 0 0 {name=MR2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 0 {name=l89 sig_type=std_logic lab=DA}
C {lab_pin.sym} 380 880 0 1 {name=l90 sig_type=std_logic lab=OUT90}
C {lab_pin.sym} 420 910 0 0 {name=l91 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 880 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {rectifier, 62 nA mean, under 10 fF at the gate} 460 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 880 0 0 {name=MR3 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 850 0 0 {name=l93 sig_type=std_logic lab=DA}
C {lab_pin.sym} 780 880 0 1 {name=l94 sig_type=std_logic lab=OUT180}
C {lab_pin.sym} 820 910 0 0 {name=l95 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 880 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {rectifier, 62 nA mean, under 10 fF at the gate} 860 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=MR4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 0 {name=l97 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1180 880 0 1 {name=l98 sig_type=std_logic lab=OUT270}
C {lab_pin.sym} 1220 910 0 0 {name=l99 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 880 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {rectifier, 62 nA mean, under 10 fF at the gate} 1260 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 880 0 0 {name=MR5 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 850 0 0 {name=l101 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1580 880 0 1 {name=l102 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1620 910 0 0 {name=l103 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1620 880 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {replica of one rectifier at twice its mean current} 1660 820 0 0 0.2 0.2 {}
T {feedback followers and output copy} -100 990 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MF1 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l105 sig_type=std_logic lab=SF1}
C {lab_pin.sym} -20 1100 0 1 {name=l106 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 1130 0 0 {name=l107 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 1100 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {carries exactly the R1 current, wide so DA stays high} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=MQ4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1100 0 1 {name=l110 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 1130 0 0 {name=l111 sig_type=std_logic lab=SF1}
C {lab_pin.sym} 420 1100 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {switch} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=MF2 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l113 sig_type=std_logic lab=SF2}
C {lab_pin.sym} 780 1100 0 1 {name=l114 sig_type=std_logic lab=DB}
C {lab_pin.sym} 820 1130 0 0 {name=l115 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 1100 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {replica side follower} 860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MQ5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1100 0 1 {name=l118 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1220 1130 0 0 {name=l119 sig_type=std_logic lab=SF2}
C {lab_pin.sym} 1220 1100 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {switch} 1260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=MF3 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l121 sig_type=std_logic lab=SF3}
C {lab_pin.sym} 1580 1100 0 1 {name=l122 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1620 1130 0 0 {name=l123 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 1620 1100 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {copy of MF1 into R2} 1660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1100 0 0 {name=MQ6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 1100 0 1 {name=l126 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2020 1130 0 0 {name=l127 sig_type=std_logic lab=SF3}
C {lab_pin.sym} 2020 1100 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {switch} 2060 1040 0 0 0.2 0.2 {}
T {resistors, 149 kOhm units} -100 1210 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 1320 0 0 {name=R1 w=1e-6 l=581e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1290 0 0 {name=l129 sig_type=std_logic lab=X}
C {lab_pin.sym} 0 1350 0 0 {name=l130 sig_type=std_logic lab=Y}
T {one unit between X and Y} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1320 0 0 {name=R2 w=1e-6 l=581e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1290 0 0 {name=l131 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 400 1350 0 0 {name=l132 sig_type=std_logic lab=N1}
T {R2 unit 1 of 5, gain of 5 to ground} 460 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1320 0 0 {name=R3 w=1e-6 l=581e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1290 0 0 {name=l133 sig_type=std_logic lab=N1}
C {lab_pin.sym} 800 1350 0 0 {name=l134 sig_type=std_logic lab=N2}
T {R2 unit 2 of 5, gain of 5 to ground} 860 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1320 0 0 {name=R4 w=1e-6 l=581e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1290 0 0 {name=l135 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1200 1350 0 0 {name=l136 sig_type=std_logic lab=N3}
T {R2 unit 3 of 5, gain of 5 to ground} 1260 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1320 0 0 {name=R5 w=1e-6 l=581e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1290 0 0 {name=l137 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1600 1350 0 0 {name=l138 sig_type=std_logic lab=N4}
T {R2 unit 4 of 5, gain of 5 to ground} 1660 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1320 0 0 {name=R6 w=1e-6 l=581e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1290 0 0 {name=l139 sig_type=std_logic lab=N4}
C {lab_pin.sym} 2000 1350 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {R2 unit 5 of 5, gain of 5 to ground} 2060 1260 0 0 0.2 0.2 {}
T {capacitors} -100 1430 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 1540 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1510 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1570 0 0 {name=l142 sig_type=std_logic lab=DA}
T {0.6 pF dominant pole of the rectifier loop} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1540 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1510 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1570 0 0 {name=l144 sig_type=std_logic lab=DB}
T {0.6 pF, replica loop} 460 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1540 0 0 {name=C3 model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1510 0 0 {name=l145 sig_type=std_logic lab=VDET}
C {lab_pin.sym} 800 1570 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {2.8 pF with 750 kOhm: 75 kHz detector pole} 860 1480 0 0 0.2 0.2 {}
