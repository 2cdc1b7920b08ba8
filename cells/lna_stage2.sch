v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-source output stage matched to 50 ohm} -400 -460 0 0 0.4 0.4 {}
C {iopin.sym} -560 -360 0 1 {name=p1 lab=TANK}
C {ipin.sym} -560 -330 0 0 {name=p2 lab=VB3}
C {iopin.sym} -560 -300 0 1 {name=p3 lab=RFOUT}
C {iopin.sym} -560 -270 0 1 {name=p4 lab=VDD}
C {iopin.sym} -560 -240 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=Cc2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {1.9 pF is seven times the M3 gate, so the divider loses under 1 dB. Bottom plate on TANK} -280 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -30 0 0 {name=l1 sig_type=std_logic lab=G3}
C {lab_pin.sym} -300 30 0 0 {name=l2 sig_type=std_logic lab=TANK}
C {sg13g2_pr/rppd.sym} -300 -200 0 0 {name=Rb3 w=0.5e-6 l=38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {20 kohm bias feed, far above the tank's impedance} -280 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -300 -230 0 0 {name=l3 sig_type=std_logic lab=VB3}
C {lab_pin.sym} -300 -170 0 0 {name=l4 sig_type=std_logic lab=G3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
T {30 fingers of 5u give about 55 mS at 7 mA for 1.6 dB of gain} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=D3}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=G3}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 300 -200 0 0 {name=Rd w=8e-6 l=70e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {62 ohm sets the output near 50 ohm with M3's drain capacitance. 8u wide for 7 mA} 320 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -230 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -170 0 0 {name=l10 sig_type=std_logic lab=D3}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=Cdc model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
T {5 pF output coupling, 18 ohm of reactance at 1.8 GHz. Bottom plate on D3} 320 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 70 0 0 {name=l11 sig_type=std_logic lab=RFOUT}
C {lab_pin.sym} 300 130 0 0 {name=l12 sig_type=std_logic lab=D3}
