v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Damped supply decoupling} -400 -460 0 0 0.4 0.4 {}
C {iopin.sym} -560 -360 0 1 {name=p1 lab=VDD}
C {iopin.sym} -560 -330 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=Cdec model=cap_cmim w=58e-6 l=58e-6 m=4 spiceprefix=X}
T {Four 5 pF units, 20 pF across the supply near stage 2} 30 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -130 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -70 0 0 {name=l2 sig_type=std_logic lab=DAMP}
C {sg13g2_pr/rsil.sym} 0 100 0 0 {name=Rdec w=10e-6 l=13e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
T {10 ohm keeps the Q of 20 pF with the 1.5 nH of bond wires at 0.87, so the decap cannot ring} 30 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 70 0 0 {name=l3 sig_type=std_logic lab=DAMP}
C {lab_pin.sym} 0 130 0 0 {name=l4 sig_type=std_logic lab=VSS}
