v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inductively degenerated cascode with a damped tank} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -560 -460 0 1 {name=p1 lab=G}
C {iopin.sym} -560 -430 0 1 {name=p2 lab=SRC}
C {iopin.sym} -560 -400 0 1 {name=p3 lab=TANK}
C {ipin.sym} -560 -370 0 0 {name=p4 lab=VB1}
C {iopin.sym} -560 -340 0 1 {name=p5 lab=VDD}
C {iopin.sym} -560 -310 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
T {64 fingers of 5u give 0.54 pF at the gate with Miller, for Cin of 0.44 pF with the bank} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Half of M1 keeps D1 small and the Miller gain on Cgd1 near 2} 40 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=TANK}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=Rb1 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {20 kohm keeps the bias feed below 0.04 of F-1} -380 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -30 0 0 {name=l9 sig_type=std_logic lab=VB1}
C {lab_pin.sym} -200 30 0 0 {name=l10 sig_type=std_logic lab=G}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=Ct model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1.0 pF tunes 5 nH with the M2 drain and M3 gate to 1.8 GHz, bottom plate on VDD} 330 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -330 0 0 {name=l11 sig_type=std_logic lab=TANK}
C {lab_pin.sym} 300 -270 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rsil.sym} 300 -100 0 0 {name=Rq w=4e-6 l=33e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {60 ohm sets 16 dB from RFIN to TANK, 12 dB at ss_1v08_m40c_bcs, and damps the tank} 330 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -130 0 0 {name=l13 sig_type=std_logic lab=TANK}
C {lab_pin.sym} 300 -70 0 0 {name=l14 sig_type=std_logic lab=VDD}
