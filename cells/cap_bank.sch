v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary MIM bank in series with the gate of M1} -400 -460 0 0 0.4 0.4 {}
C {iopin.sym} -560 -360 0 1 {name=p1 lab=LNA_IN}
C {iopin.sym} -560 -330 0 1 {name=p2 lab=G}
C {ipin.sym} -560 -300 0 0 {name=p3 lab=CTRIM3}
C {ipin.sym} -560 -270 0 0 {name=p4 lab=CTRIM2}
C {ipin.sym} -560 -240 0 0 {name=p5 lab=CTRIM1}
C {ipin.sym} -560 -210 0 0 {name=p6 lab=CTRIM0}
C {iopin.sym} -560 -180 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=C0 model=cap_cmim w=8.5e-6 l=8.5e-6 m=12 spiceprefix=X}
T {12 units of 110 fF so that code 8 gives 2.2 pF, four times the gate} -280 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -30 0 0 {name=l1 sig_type=std_logic lab=G}
C {lab_pin.sym} -300 30 0 0 {name=l2 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=CB3 model=cap_cmim w=8.5e-6 l=8.5e-6 m=8 spiceprefix=X}
T {Eight units for the MSB} 20 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -130 0 0 {name=l3 sig_type=std_logic lab=G}
C {lab_pin.sym} 0 -70 0 0 {name=l4 sig_type=std_logic lab=X3}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=SW3 l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {13 ohm on, adds 0.01 to F-1 through the MSB} 20 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l5 sig_type=std_logic lab=X3}
C {lab_pin.sym} -40 0 0 0 {name=l6 sig_type=std_logic lab=GATE3}
C {lab_pin.sym} 0 30 0 1 {name=l7 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 0 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 100 0 0 0 {name=RR3 w=0.5e-6 l=18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {50 kohm DC return, far above the off switch's reactance} 120 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -30 0 0 {name=l9 sig_type=std_logic lab=X3}
C {lab_pin.sym} 100 30 0 0 {name=l10 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=CB2 model=cap_cmim w=8.5e-6 l=8.5e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l11 sig_type=std_logic lab=G}
C {lab_pin.sym} 400 -70 0 0 {name=l12 sig_type=std_logic lab=X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=SW2 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Half the MSB switch for half the units} 420 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 1 {name=l13 sig_type=std_logic lab=X2}
C {lab_pin.sym} 360 0 0 0 {name=l14 sig_type=std_logic lab=GATE2}
C {lab_pin.sym} 400 30 0 1 {name=l15 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 400 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 500 0 0 0 {name=RR2 w=0.5e-6 l=18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l17 sig_type=std_logic lab=X2}
C {lab_pin.sym} 500 30 0 0 {name=l18 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=CB1 model=cap_cmim w=8.5e-6 l=8.5e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 0 {name=l19 sig_type=std_logic lab=G}
C {lab_pin.sym} 800 -70 0 0 {name=l20 sig_type=std_logic lab=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=SW1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l21 sig_type=std_logic lab=X1}
C {lab_pin.sym} 760 0 0 0 {name=l22 sig_type=std_logic lab=GATE1}
C {lab_pin.sym} 800 30 0 1 {name=l23 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 800 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=RR1 w=0.5e-6 l=18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l25 sig_type=std_logic lab=X1}
C {lab_pin.sym} 900 30 0 0 {name=l26 sig_type=std_logic lab=LNA_IN}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=CB0 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
T {One unit of 110 fF moves the resonance about 1% near code 8} 1220 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -130 0 0 {name=l27 sig_type=std_logic lab=G}
C {lab_pin.sym} 1200 -70 0 0 {name=l28 sig_type=std_logic lab=X0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=SW0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l29 sig_type=std_logic lab=X0}
C {lab_pin.sym} 1160 0 0 0 {name=l30 sig_type=std_logic lab=GATE0}
C {lab_pin.sym} 1200 30 0 1 {name=l31 sig_type=std_logic lab=LNA_IN}
C {lab_pin.sym} 1200 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=RR0 w=0.5e-6 l=18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l33 sig_type=std_logic lab=X0}
C {lab_pin.sym} 1300 30 0 0 {name=l34 sig_type=std_logic lab=LNA_IN}
T {100 kohm gate feed, so the driver's noise and the switch's gate noise stay off the input} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=RG3 w=0.5e-6 l=36e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=lg3a sig_type=std_logic lab=CTRIM3}
C {lab_pin.sym} 200 230 0 0 {name=lg3b sig_type=std_logic lab=GATE3}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=RG2 w=0.5e-6 l=36e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=lg2a sig_type=std_logic lab=CTRIM2}
C {lab_pin.sym} 600 230 0 0 {name=lg2b sig_type=std_logic lab=GATE2}
C {sg13g2_pr/rhigh.sym} 1000 200 0 0 {name=RG1 w=0.5e-6 l=36e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=lg1a sig_type=std_logic lab=CTRIM1}
C {lab_pin.sym} 1000 230 0 0 {name=lg1b sig_type=std_logic lab=GATE1}
C {sg13g2_pr/rhigh.sym} 1400 200 0 0 {name=RG0 w=0.5e-6 l=36e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=lg0a sig_type=std_logic lab=CTRIM0}
C {lab_pin.sym} 1400 230 0 0 {name=lg0b sig_type=std_logic lab=GATE0}
