v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_bank, typed out by cap_bank_sch.py} -400 -700 0 0 0.6 0.6 {}
C {iopin.sym} -560 -360 0 1 {name=p1 lab=LNA_IN}
C {iopin.sym} -560 -330 0 1 {name=p2 lab=G}
C {ipin.sym} -560 -300 0 0 {name=p3 lab=CTRIM3}
C {ipin.sym} -560 -270 0 0 {name=p4 lab=CTRIM2}
C {ipin.sym} -560 -240 0 0 {name=p5 lab=CTRIM1}
C {ipin.sym} -560 -210 0 0 {name=p6 lab=CTRIM0}
C {iopin.sym} -560 -180 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=C0 model=cap_cmim w=8.5u l=8.5u m=12 spiceprefix=X}
C {lab_pin.sym} -300 -30 0 0 {name=l1 sig_type=std_logic lab=G}
C {lab_pin.sym} -300 30 0 0 {name=l2 sig_type=std_logic lab=LNA_IN}
T {12 units of 110 fF: the bank spans 12 to 27
units, so that the switch on resistance
stays a small part of the input loop} -280 40 0 0 0.2 0.2 {}
T {CTRIM3: 8 cells} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=CU3_0 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l3 sig_type=std_logic lab=G}
C {lab_pin.sym} 0 -70 0 0 {name=l4 sig_type=std_logic lab=X3_0}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=SW3_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l5 sig_type=std_logic lab=X3_0}
C {lab_pin.sym} -40 0 0 0 {name=l6 sig_type=std_logic lab=GATE3_0}
C {lab_pin.sym} 0 30 0 1 {name=l7 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 0 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 100 0 0 0 {name=RR3_0 w=0.5u l=6.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l9 sig_type=std_logic lab=X3_0}
C {lab_pin.sym} 100 30 0 0 {name=l10 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/rhigh.sym} 100 200 0 0 {name=RG3_0 w=0.5u l=72u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 0 {name=l11 sig_type=std_logic lab=CTRIM3}
C {lab_pin.sym} 100 230 0 0 {name=l12 sig_type=std_logic lab=GATE3_0}
C {sg13g2_pr/cap_cmim.sym} 250 -100 0 0 {name=CU3_1 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 250 -130 0 0 {name=l13 sig_type=std_logic lab=G}
C {lab_pin.sym} 250 -70 0 0 {name=l14 sig_type=std_logic lab=X3_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 0 0 0 {name=SW3_1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 250 -30 0 1 {name=l15 sig_type=std_logic lab=X3_1}
C {lab_pin.sym} 210 0 0 0 {name=l16 sig_type=std_logic lab=GATE3_1}
C {lab_pin.sym} 250 30 0 1 {name=l17 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 250 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 350 0 0 0 {name=RR3_1 w=0.5u l=6.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -30 0 0 {name=l19 sig_type=std_logic lab=X3_1}
C {lab_pin.sym} 350 30 0 0 {name=l20 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/rhigh.sym} 350 200 0 0 {name=RG3_1 w=0.5u l=72u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 170 0 0 {name=l21 sig_type=std_logic lab=CTRIM3}
C {lab_pin.sym} 350 230 0 0 {name=l22 sig_type=std_logic lab=GATE3_1}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=CU3_2 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 0 {name=l23 sig_type=std_logic lab=G}
C {lab_pin.sym} 500 -70 0 0 {name=l24 sig_type=std_logic lab=X3_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=SW3_2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l25 sig_type=std_logic lab=X3_2}
C {lab_pin.sym} 460 0 0 0 {name=l26 sig_type=std_logic lab=GATE3_2}
C {lab_pin.sym} 500 30 0 1 {name=l27 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 500 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=RR3_2 w=0.5u l=6.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l29 sig_type=std_logic lab=X3_2}
C {lab_pin.sym} 600 30 0 0 {name=l30 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=RG3_2 w=0.5u l=72u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l31 sig_type=std_logic lab=CTRIM3}
C {lab_pin.sym} 600 230 0 0 {name=l32 sig_type=std_logic lab=GATE3_2}
C {sg13g2_pr/cap_cmim.sym} 750 -100 0 0 {name=CU3_3 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 750 -130 0 0 {name=l33 sig_type=std_logic lab=G}
C {lab_pin.sym} 750 -70 0 0 {name=l34 sig_type=std_logic lab=X3_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 0 0 0 {name=SW3_3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 750 -30 0 1 {name=l35 sig_type=std_logic lab=X3_3}
C {lab_pin.sym} 710 0 0 0 {name=l36 sig_type=std_logic lab=GATE3_3}
C {lab_pin.sym} 750 30 0 1 {name=l37 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 750 0 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 850 0 0 0 {name=RR3_3 w=0.5u l=6.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 -30 0 0 {name=l39 sig_type=std_logic lab=X3_3}
C {lab_pin.sym} 850 30 0 0 {name=l40 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/rhigh.sym} 850 200 0 0 {name=RG3_3 w=0.5u l=72u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 170 0 0 {name=l41 sig_type=std_logic lab=CTRIM3}
C {lab_pin.sym} 850 230 0 0 {name=l42 sig_type=std_logic lab=GATE3_3}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=CU3_4 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 0 {name=l43 sig_type=std_logic lab=G}
C {lab_pin.sym} 1000 -70 0 0 {name=l44 sig_type=std_logic lab=X3_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=SW3_4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l45 sig_type=std_logic lab=X3_4}
C {lab_pin.sym} 960 0 0 0 {name=l46 sig_type=std_logic lab=GATE3_4}
C {lab_pin.sym} 1000 30 0 1 {name=l47 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 1000 0 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1100 0 0 0 {name=RR3_4 w=0.5u l=6.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l49 sig_type=std_logic lab=X3_4}
C {lab_pin.sym} 1100 30 0 0 {name=l50 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/rhigh.sym} 1100 200 0 0 {name=RG3_4 w=0.5u l=72u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 170 0 0 {name=l51 sig_type=std_logic lab=CTRIM3}
C {lab_pin.sym} 1100 230 0 0 {name=l52 sig_type=std_logic lab=GATE3_4}
C {sg13g2_pr/cap_cmim.sym} 1250 -100 0 0 {name=CU3_5 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1250 -130 0 0 {name=l53 sig_type=std_logic lab=G}
C {lab_pin.sym} 1250 -70 0 0 {name=l54 sig_type=std_logic lab=X3_5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 0 0 0 {name=SW3_5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1250 -30 0 1 {name=l55 sig_type=std_logic lab=X3_5}
C {lab_pin.sym} 1210 0 0 0 {name=l56 sig_type=std_logic lab=GATE3_5}
C {lab_pin.sym} 1250 30 0 1 {name=l57 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 1250 0 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1350 0 0 0 {name=RR3_5 w=0.5u l=6.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 -30 0 0 {name=l59 sig_type=std_logic lab=X3_5}
C {lab_pin.sym} 1350 30 0 0 {name=l60 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/rhigh.sym} 1350 200 0 0 {name=RG3_5 w=0.5u l=72u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 170 0 0 {name=l61 sig_type=std_logic lab=CTRIM3}
C {lab_pin.sym} 1350 230 0 0 {name=l62 sig_type=std_logic lab=GATE3_5}
C {sg13g2_pr/cap_cmim.sym} 1500 -100 0 0 {name=CU3_6 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 0 {name=l63 sig_type=std_logic lab=G}
C {lab_pin.sym} 1500 -70 0 0 {name=l64 sig_type=std_logic lab=X3_6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=SW3_6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l65 sig_type=std_logic lab=X3_6}
C {lab_pin.sym} 1460 0 0 0 {name=l66 sig_type=std_logic lab=GATE3_6}
C {lab_pin.sym} 1500 30 0 1 {name=l67 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 1500 0 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=RR3_6 w=0.5u l=6.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l69 sig_type=std_logic lab=X3_6}
C {lab_pin.sym} 1600 30 0 0 {name=l70 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/rhigh.sym} 1600 200 0 0 {name=RG3_6 w=0.5u l=72u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l71 sig_type=std_logic lab=CTRIM3}
C {lab_pin.sym} 1600 230 0 0 {name=l72 sig_type=std_logic lab=GATE3_6}
C {sg13g2_pr/cap_cmim.sym} 1750 -100 0 0 {name=CU3_7 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1750 -130 0 0 {name=l73 sig_type=std_logic lab=G}
C {lab_pin.sym} 1750 -70 0 0 {name=l74 sig_type=std_logic lab=X3_7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 0 0 0 {name=SW3_7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1750 -30 0 1 {name=l75 sig_type=std_logic lab=X3_7}
C {lab_pin.sym} 1710 0 0 0 {name=l76 sig_type=std_logic lab=GATE3_7}
C {lab_pin.sym} 1750 30 0 1 {name=l77 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 1750 0 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1850 0 0 0 {name=RR3_7 w=0.5u l=6.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1850 -30 0 0 {name=l79 sig_type=std_logic lab=X3_7}
C {lab_pin.sym} 1850 30 0 0 {name=l80 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/rhigh.sym} 1850 200 0 0 {name=RG3_7 w=0.5u l=72u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1850 170 0 0 {name=l81 sig_type=std_logic lab=CTRIM3}
C {lab_pin.sym} 1850 230 0 0 {name=l82 sig_type=std_logic lab=GATE3_7}
T {CTRIM2: 4 cells} 2000 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -100 0 0 {name=CU2_0 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -130 0 0 {name=l83 sig_type=std_logic lab=G}
C {lab_pin.sym} 2000 -70 0 0 {name=l84 sig_type=std_logic lab=X2_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 0 0 0 {name=SW2_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l85 sig_type=std_logic lab=X2_0}
C {lab_pin.sym} 1960 0 0 0 {name=l86 sig_type=std_logic lab=GATE2_0}
C {lab_pin.sym} 2000 30 0 1 {name=l87 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 2000 0 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 2100 0 0 0 {name=RR2_0 w=0.5u l=6.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l89 sig_type=std_logic lab=X2_0}
C {lab_pin.sym} 2100 30 0 0 {name=l90 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/rhigh.sym} 2100 200 0 0 {name=RG2_0 w=0.5u l=72u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 0 {name=l91 sig_type=std_logic lab=CTRIM2}
C {lab_pin.sym} 2100 230 0 0 {name=l92 sig_type=std_logic lab=GATE2_0}
C {sg13g2_pr/cap_cmim.sym} 2250 -100 0 0 {name=CU2_1 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2250 -130 0 0 {name=l93 sig_type=std_logic lab=G}
C {lab_pin.sym} 2250 -70 0 0 {name=l94 sig_type=std_logic lab=X2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2230 0 0 0 {name=SW2_1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2250 -30 0 1 {name=l95 sig_type=std_logic lab=X2_1}
C {lab_pin.sym} 2210 0 0 0 {name=l96 sig_type=std_logic lab=GATE2_1}
C {lab_pin.sym} 2250 30 0 1 {name=l97 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 2250 0 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 2350 0 0 0 {name=RR2_1 w=0.5u l=6.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2350 -30 0 0 {name=l99 sig_type=std_logic lab=X2_1}
C {lab_pin.sym} 2350 30 0 0 {name=l100 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/rhigh.sym} 2350 200 0 0 {name=RG2_1 w=0.5u l=72u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2350 170 0 0 {name=l101 sig_type=std_logic lab=CTRIM2}
C {lab_pin.sym} 2350 230 0 0 {name=l102 sig_type=std_logic lab=GATE2_1}
C {sg13g2_pr/cap_cmim.sym} 2500 -100 0 0 {name=CU2_2 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -130 0 0 {name=l103 sig_type=std_logic lab=G}
C {lab_pin.sym} 2500 -70 0 0 {name=l104 sig_type=std_logic lab=X2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 0 0 0 {name=SW2_2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 1 {name=l105 sig_type=std_logic lab=X2_2}
C {lab_pin.sym} 2460 0 0 0 {name=l106 sig_type=std_logic lab=GATE2_2}
C {lab_pin.sym} 2500 30 0 1 {name=l107 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 2500 0 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 2600 0 0 0 {name=RR2_2 w=0.5u l=6.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l109 sig_type=std_logic lab=X2_2}
C {lab_pin.sym} 2600 30 0 0 {name=l110 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/rhigh.sym} 2600 200 0 0 {name=RG2_2 w=0.5u l=72u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 170 0 0 {name=l111 sig_type=std_logic lab=CTRIM2}
C {lab_pin.sym} 2600 230 0 0 {name=l112 sig_type=std_logic lab=GATE2_2}
C {sg13g2_pr/cap_cmim.sym} 2750 -100 0 0 {name=CU2_3 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2750 -130 0 0 {name=l113 sig_type=std_logic lab=G}
C {lab_pin.sym} 2750 -70 0 0 {name=l114 sig_type=std_logic lab=X2_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2730 0 0 0 {name=SW2_3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2750 -30 0 1 {name=l115 sig_type=std_logic lab=X2_3}
C {lab_pin.sym} 2710 0 0 0 {name=l116 sig_type=std_logic lab=GATE2_3}
C {lab_pin.sym} 2750 30 0 1 {name=l117 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 2750 0 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 2850 0 0 0 {name=RR2_3 w=0.5u l=6.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2850 -30 0 0 {name=l119 sig_type=std_logic lab=X2_3}
C {lab_pin.sym} 2850 30 0 0 {name=l120 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/rhigh.sym} 2850 200 0 0 {name=RG2_3 w=0.5u l=72u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2850 170 0 0 {name=l121 sig_type=std_logic lab=CTRIM2}
C {lab_pin.sym} 2850 230 0 0 {name=l122 sig_type=std_logic lab=GATE2_3}
T {CTRIM1: 2 cells} 3000 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -100 0 0 {name=CU1_0 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -130 0 0 {name=l123 sig_type=std_logic lab=G}
C {lab_pin.sym} 3000 -70 0 0 {name=l124 sig_type=std_logic lab=X1_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 0 0 0 {name=SW1_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 1 {name=l125 sig_type=std_logic lab=X1_0}
C {lab_pin.sym} 2960 0 0 0 {name=l126 sig_type=std_logic lab=GATE1_0}
C {lab_pin.sym} 3000 30 0 1 {name=l127 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 3000 0 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 3100 0 0 0 {name=RR1_0 w=0.5u l=6.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 -30 0 0 {name=l129 sig_type=std_logic lab=X1_0}
C {lab_pin.sym} 3100 30 0 0 {name=l130 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/rhigh.sym} 3100 200 0 0 {name=RG1_0 w=0.5u l=72u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 170 0 0 {name=l131 sig_type=std_logic lab=CTRIM1}
C {lab_pin.sym} 3100 230 0 0 {name=l132 sig_type=std_logic lab=GATE1_0}
C {sg13g2_pr/cap_cmim.sym} 3250 -100 0 0 {name=CU1_1 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3250 -130 0 0 {name=l133 sig_type=std_logic lab=G}
C {lab_pin.sym} 3250 -70 0 0 {name=l134 sig_type=std_logic lab=X1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3230 0 0 0 {name=SW1_1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3250 -30 0 1 {name=l135 sig_type=std_logic lab=X1_1}
C {lab_pin.sym} 3210 0 0 0 {name=l136 sig_type=std_logic lab=GATE1_1}
C {lab_pin.sym} 3250 30 0 1 {name=l137 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 3250 0 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 3350 0 0 0 {name=RR1_1 w=0.5u l=6.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3350 -30 0 0 {name=l139 sig_type=std_logic lab=X1_1}
C {lab_pin.sym} 3350 30 0 0 {name=l140 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/rhigh.sym} 3350 200 0 0 {name=RG1_1 w=0.5u l=72u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3350 170 0 0 {name=l141 sig_type=std_logic lab=CTRIM1}
C {lab_pin.sym} 3350 230 0 0 {name=l142 sig_type=std_logic lab=GATE1_1}
T {CTRIM0: 1 cell} 3500 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -100 0 0 {name=CU0_0 model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -130 0 0 {name=l143 sig_type=std_logic lab=G}
C {lab_pin.sym} 3500 -70 0 0 {name=l144 sig_type=std_logic lab=X0_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 0 0 0 {name=SW0_0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 1 {name=l145 sig_type=std_logic lab=X0_0}
C {lab_pin.sym} 3460 0 0 0 {name=l146 sig_type=std_logic lab=GATE0_0}
C {lab_pin.sym} 3500 30 0 1 {name=l147 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 3500 0 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 3600 0 0 0 {name=RR0_0 w=0.5u l=6.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -30 0 0 {name=l149 sig_type=std_logic lab=X0_0}
C {lab_pin.sym} 3600 30 0 0 {name=l150 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/rhigh.sym} 3600 200 0 0 {name=RG0_0 w=0.5u l=72u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 170 0 0 {name=l151 sig_type=std_logic lab=CTRIM0}
C {lab_pin.sym} 3600 230 0 0 {name=l152 sig_type=std_logic lab=GATE0_0}
T {cell: 110 fF unit, one 4u finger of about
160 ohm on under its plate, 18k DC return
beside it and a 200k gate feed of its own,
so that every part of the bank scales with
the code and the on cells load LNA_IN
little through their gates} 3500 260 0 0 0.2 0.2 {}
