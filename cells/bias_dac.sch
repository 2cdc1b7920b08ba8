v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_dac, typed out by bias_dac_sch.py} -800 -1800 0 0 0.8 0.8 {}
T {enable buffers} 0 -1450 0 0 0.4 0.4 {}
T {reference diode and binary DAC} 0 -750 0 0 0.4 0.4 {}
T {DAC cascode and its bias} 4500 -1450 0 0 0.4 0.4 {}
T {PMOS mirror, replicas and filters} 0 380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1300 0 0 {name=MPE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -1270 60 -1270 {lab=ENB}
C {lab_pin.sym} 60 -1270 0 1 {name=l1 sig_type=std_logic lab=ENB}
N -20 -1300 -60 -1300 {lab=EN}
C {lab_pin.sym} -60 -1300 0 0 {name=l2 sig_type=std_logic lab=EN}
N 20 -1330 60 -1330 {lab=VDD}
C {lab_pin.sym} 60 -1330 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 20 -1300 60 -1300 {lab=VDD}
C {lab_pin.sym} 60 -1300 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {minimum inverter, drives only gates} 140 -1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1100 0 0 {name=MNE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -1130 60 -1130 {lab=ENB}
C {lab_pin.sym} 60 -1130 0 1 {name=l5 sig_type=std_logic lab=ENB}
N -20 -1100 -60 -1100 {lab=EN}
C {lab_pin.sym} -60 -1100 0 0 {name=l6 sig_type=std_logic lab=EN}
N 20 -1070 60 -1070 {lab=VSS}
C {lab_pin.sym} 60 -1070 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 20 -1100 60 -1100 {lab=VSS}
C {lab_pin.sym} 60 -1100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum inverter} 140 -1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1300 0 0 {name=MPE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 -1270 960 -1270 {lab=ENI}
C {lab_pin.sym} 960 -1270 0 1 {name=l9 sig_type=std_logic lab=ENI}
N 880 -1300 840 -1300 {lab=ENB}
C {lab_pin.sym} 840 -1300 0 0 {name=l10 sig_type=std_logic lab=ENB}
N 920 -1330 960 -1330 {lab=VDD}
C {lab_pin.sym} 960 -1330 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 920 -1300 960 -1300 {lab=VDD}
C {lab_pin.sym} 960 -1300 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {minimum inverter, drives MSF and MOFFP} 1040 -1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1100 0 0 {name=MNE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -1130 960 -1130 {lab=ENI}
C {lab_pin.sym} 960 -1130 0 1 {name=l13 sig_type=std_logic lab=ENI}
N 880 -1100 840 -1100 {lab=ENB}
C {lab_pin.sym} 840 -1100 0 0 {name=l14 sig_type=std_logic lab=ENB}
N 920 -1070 960 -1070 {lab=VSS}
C {lab_pin.sym} 960 -1070 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 920 -1100 960 -1100 {lab=VSS}
C {lab_pin.sym} 960 -1100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {minimum inverter} 1040 -1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MREF l=4u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -630 60 -630 {lab=IREF}
C {lab_pin.sym} 60 -630 0 1 {name=l17 sig_type=std_logic lab=IREF}
N -20 -600 -60 -600 {lab=IREF}
C {lab_pin.sym} -60 -600 0 0 {name=l18 sig_type=std_logic lab=IREF}
N 20 -570 60 -570 {lab=VSS}
C {lab_pin.sym} 60 -570 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 20 -600 60 -600 {lab=VSS}
C {lab_pin.sym} 60 -600 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {20 DAC units, so 50 uA sets 2.5 uA a unit
and code 8 copies IREF 1:1, L=4u for matching} 140 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=MOFFR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -630 960 -630 {lab=IREF}
C {lab_pin.sym} 960 -630 0 1 {name=l21 sig_type=std_logic lab=IREF}
N 880 -600 840 -600 {lab=ENB}
C {lab_pin.sym} 840 -600 0 0 {name=l22 sig_type=std_logic lab=ENB}
N 920 -570 960 -570 {lab=VSS}
C {lab_pin.sym} 960 -570 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 920 -600 960 -600 {lab=VSS}
C {lab_pin.sym} 960 -600 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {sinks the 50 uA at about 20 mV when disabled} 1040 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MUF l=4u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 70 60 70 {lab=NUF}
C {lab_pin.sym} 60 70 0 1 {name=l25 sig_type=std_logic lab=NUF}
N -20 100 -60 100 {lab=IREF}
C {lab_pin.sym} -60 100 0 0 {name=l26 sig_type=std_logic lab=IREF}
N 20 130 60 130 {lab=VSS}
C {lab_pin.sym} 60 130 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 20 100 60 100 {lab=VSS}
C {lab_pin.sym} 60 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {12 fixed units, the offset of 12 + code:
a step of 5% of the reset current keeps
the corners and 64 mismatch samples
within codes 5 to 11
unit 1u/4u: 1.6% sigma a unit, moderate inversion} 140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MSF l=0.13u w=6u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -230 60 -230 {lab=SUM}
C {lab_pin.sym} 60 -230 0 1 {name=l29 sig_type=std_logic lab=SUM}
N -20 -200 -60 -200 {lab=ENI}
C {lab_pin.sym} -60 -200 0 0 {name=l30 sig_type=std_logic lab=ENI}
N 20 -170 60 -170 {lab=NUF}
C {lab_pin.sym} 60 -170 0 1 {name=l31 sig_type=std_logic lab=NUF}
N 20 -200 60 -200 {lab=VSS}
C {lab_pin.sym} 60 -200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {one 0.5u finger a unit, so every unit
sees the same switch drop} 140 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MU0 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 70 960 70 {lab=NU0}
C {lab_pin.sym} 960 70 0 1 {name=l33 sig_type=std_logic lab=NU0}
N 880 100 840 100 {lab=IREF}
C {lab_pin.sym} 840 100 0 0 {name=l34 sig_type=std_logic lab=IREF}
N 920 130 960 130 {lab=VSS}
C {lab_pin.sym} 960 130 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 920 100 960 100 {lab=VSS}
C {lab_pin.sym} 960 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {1 unit for ITRIM0
unit 1u/4u: 1.6% sigma a unit, moderate inversion} 1040 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -230 960 -230 {lab=SUM}
C {lab_pin.sym} 960 -230 0 1 {name=l37 sig_type=std_logic lab=SUM}
N 880 -200 840 -200 {lab=ITRIM0}
C {lab_pin.sym} 840 -200 0 0 {name=l38 sig_type=std_logic lab=ITRIM0}
N 920 -170 960 -170 {lab=NU0}
C {lab_pin.sym} 960 -170 0 1 {name=l39 sig_type=std_logic lab=NU0}
N 920 -200 960 -200 {lab=VSS}
C {lab_pin.sym} 960 -200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {one 0.5u finger a unit, so every unit
sees the same switch drop} 1040 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MU1 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 70 1860 70 {lab=NU1}
C {lab_pin.sym} 1860 70 0 1 {name=l41 sig_type=std_logic lab=NU1}
N 1780 100 1740 100 {lab=IREF}
C {lab_pin.sym} 1740 100 0 0 {name=l42 sig_type=std_logic lab=IREF}
N 1820 130 1860 130 {lab=VSS}
C {lab_pin.sym} 1860 130 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 1820 100 1860 100 {lab=VSS}
C {lab_pin.sym} 1860 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {2 units for ITRIM1
unit 1u/4u: 1.6% sigma a unit, moderate inversion} 1940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MS1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 -230 1860 -230 {lab=SUM}
C {lab_pin.sym} 1860 -230 0 1 {name=l45 sig_type=std_logic lab=SUM}
N 1780 -200 1740 -200 {lab=ITRIM1}
C {lab_pin.sym} 1740 -200 0 0 {name=l46 sig_type=std_logic lab=ITRIM1}
N 1820 -170 1860 -170 {lab=NU1}
C {lab_pin.sym} 1860 -170 0 1 {name=l47 sig_type=std_logic lab=NU1}
N 1820 -200 1860 -200 {lab=VSS}
C {lab_pin.sym} 1860 -200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {one 0.5u finger a unit, so every unit
sees the same switch drop} 1940 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=MU2 l=4u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 70 2760 70 {lab=NU2}
C {lab_pin.sym} 2760 70 0 1 {name=l49 sig_type=std_logic lab=NU2}
N 2680 100 2640 100 {lab=IREF}
C {lab_pin.sym} 2640 100 0 0 {name=l50 sig_type=std_logic lab=IREF}
N 2720 130 2760 130 {lab=VSS}
C {lab_pin.sym} 2760 130 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 2720 100 2760 100 {lab=VSS}
C {lab_pin.sym} 2760 100 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {4 units for ITRIM2
unit 1u/4u: 1.6% sigma a unit, moderate inversion} 2840 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -200 0 0 {name=MS2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 -230 2760 -230 {lab=SUM}
C {lab_pin.sym} 2760 -230 0 1 {name=l53 sig_type=std_logic lab=SUM}
N 2680 -200 2640 -200 {lab=ITRIM2}
C {lab_pin.sym} 2640 -200 0 0 {name=l54 sig_type=std_logic lab=ITRIM2}
N 2720 -170 2760 -170 {lab=NU2}
C {lab_pin.sym} 2760 -170 0 1 {name=l55 sig_type=std_logic lab=NU2}
N 2720 -200 2760 -200 {lab=VSS}
C {lab_pin.sym} 2760 -200 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {one 0.5u finger a unit, so every unit
sees the same switch drop} 2840 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 100 0 0 {name=MU3 l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 70 3660 70 {lab=NU3}
C {lab_pin.sym} 3660 70 0 1 {name=l57 sig_type=std_logic lab=NU3}
N 3580 100 3540 100 {lab=IREF}
C {lab_pin.sym} 3540 100 0 0 {name=l58 sig_type=std_logic lab=IREF}
N 3620 130 3660 130 {lab=VSS}
C {lab_pin.sym} 3660 130 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 3620 100 3660 100 {lab=VSS}
C {lab_pin.sym} 3660 100 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {8 units for ITRIM3
unit 1u/4u: 1.6% sigma a unit, moderate inversion} 3740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -200 0 0 {name=MS3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 -230 3660 -230 {lab=SUM}
C {lab_pin.sym} 3660 -230 0 1 {name=l61 sig_type=std_logic lab=SUM}
N 3580 -200 3540 -200 {lab=ITRIM3}
C {lab_pin.sym} 3540 -200 0 0 {name=l62 sig_type=std_logic lab=ITRIM3}
N 3620 -170 3660 -170 {lab=NU3}
C {lab_pin.sym} 3660 -170 0 1 {name=l63 sig_type=std_logic lab=NU3}
N 3620 -200 3660 -200 {lab=VSS}
C {lab_pin.sym} 3660 -200 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {one 0.5u finger a unit, so every unit
sees the same switch drop} 3740 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -200 0 0 {name=MCAS l=0.3u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4520 -230 4560 -230 {lab=PG}
C {lab_pin.sym} 4560 -230 0 1 {name=l65 sig_type=std_logic lab=PG}
N 4480 -200 4440 -200 {lab=VC}
C {lab_pin.sym} 4440 -200 0 0 {name=l66 sig_type=std_logic lab=VC}
N 4520 -170 4560 -170 {lab=SUM}
C {lab_pin.sym} 4560 -170 0 1 {name=l67 sig_type=std_logic lab=SUM}
N 4520 -200 4560 -200 {lab=VSS}
C {lab_pin.sym} 4560 -200 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {holds SUM near the diode voltage of MREF,
so the DAC ratio stays within -2.7% to +0.8%
over the corners; 10 copies of MC2} 4640 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -1300 0 0 {name=MPC l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4520 -1270 4560 -1270 {lab=VC}
C {lab_pin.sym} 4560 -1270 0 1 {name=l69 sig_type=std_logic lab=VC}
N 4480 -1300 4440 -1300 {lab=PG}
C {lab_pin.sym} 4440 -1300 0 0 {name=l70 sig_type=std_logic lab=PG}
N 4520 -1330 4560 -1330 {lab=VDD}
C {lab_pin.sym} 4560 -1330 0 1 {name=l71 sig_type=std_logic lab=VDD}
N 4520 -1300 4560 -1300 {lab=VDD}
C {lab_pin.sym} 4560 -1300 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {one PMOS unit: IDAC/10 into the stack} 4640 -1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -1300 0 0 {name=MENC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5420 -1270 5460 -1270 {lab=RT}
C {lab_pin.sym} 5460 -1270 0 1 {name=l73 sig_type=std_logic lab=RT}
N 5380 -1300 5340 -1300 {lab=ENB}
C {lab_pin.sym} 5340 -1300 0 0 {name=l74 sig_type=std_logic lab=ENB}
N 5420 -1330 5460 -1330 {lab=VDD}
C {lab_pin.sym} 5460 -1330 0 1 {name=l75 sig_type=std_logic lab=VDD}
N 5420 -1300 5460 -1300 {lab=VDD}
C {lab_pin.sym} 5460 -1300 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {cuts RCB when disabled} 5540 -1330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5400 -1050 0 0 {name=RCB w=0.5u l=150u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 5400 -1080 5360 -1080 {lab=RT}
C {lab_pin.sym} 5360 -1080 0 0 {name=l77 sig_type=std_logic lab=RT}
N 5400 -1020 5360 -1020 {lab=VC}
C {lab_pin.sym} 5360 -1020 0 0 {name=l78 sig_type=std_logic lab=VC}
T {about 440k: 1 uA start-up current,
without it VC and the DAC can rest at zero} 5540 -1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -800 0 0 {name=MC2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4520 -830 4560 -830 {lab=VC}
C {lab_pin.sym} 4560 -830 0 1 {name=l79 sig_type=std_logic lab=VC}
N 4480 -800 4440 -800 {lab=VC}
C {lab_pin.sym} 4440 -800 0 0 {name=l80 sig_type=std_logic lab=VC}
N 4520 -770 4560 -770 {lab=YB}
C {lab_pin.sym} 4560 -770 0 1 {name=l81 sig_type=std_logic lab=YB}
N 4520 -800 4560 -800 {lab=VSS}
C {lab_pin.sym} 4560 -800 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {MCAS density at IDAC/10} 4640 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -800 0 0 {name=MOFFC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5420 -830 5460 -830 {lab=VC}
C {lab_pin.sym} 5460 -830 0 1 {name=l83 sig_type=std_logic lab=VC}
N 5380 -800 5340 -800 {lab=ENB}
C {lab_pin.sym} 5340 -800 0 0 {name=l84 sig_type=std_logic lab=ENB}
N 5420 -770 5460 -770 {lab=VSS}
C {lab_pin.sym} 5460 -770 0 1 {name=l85 sig_type=std_logic lab=VSS}
N 5420 -800 5460 -800 {lab=VSS}
C {lab_pin.sym} 5460 -800 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {clears VC when disabled, so every
start-up begins from the same state} 5540 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -500 0 0 {name=MB2 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4520 -530 4560 -530 {lab=YB}
C {lab_pin.sym} 4560 -530 0 1 {name=l87 sig_type=std_logic lab=YB}
N 4480 -500 4440 -500 {lab=YB}
C {lab_pin.sym} 4440 -500 0 0 {name=l88 sig_type=std_logic lab=YB}
N 4520 -470 4560 -470 {lab=VSS}
C {lab_pin.sym} 4560 -470 0 1 {name=l89 sig_type=std_logic lab=VSS}
N 4520 -500 4560 -500 {lab=VSS}
C {lab_pin.sym} 4560 -500 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {two DAC units at IDAC/10: YB copies
the diode voltage of MREF} 4640 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPD l=2u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 530 60 530 {lab=PG}
C {lab_pin.sym} 60 530 0 1 {name=l91 sig_type=std_logic lab=PG}
N -20 500 -60 500 {lab=PG}
C {lab_pin.sym} -60 500 0 0 {name=l92 sig_type=std_logic lab=PG}
N 20 470 60 470 {lab=VDD}
C {lab_pin.sym} 60 470 0 1 {name=l93 sig_type=std_logic lab=VDD}
N 20 500 60 500 {lab=VDD}
C {lab_pin.sym} 60 500 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {10 units of 8u/2u, 5 uA each: low Vov
leaves MP3 in saturation at ss_1v08_m40c,
L=2u for output resistance} 140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MOFFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 920 530 960 530 {lab=PG}
C {lab_pin.sym} 960 530 0 1 {name=l95 sig_type=std_logic lab=PG}
N 880 500 840 500 {lab=ENI}
C {lab_pin.sym} 840 500 0 0 {name=l96 sig_type=std_logic lab=ENI}
N 920 470 960 470 {lab=VDD}
C {lab_pin.sym} 960 470 0 1 {name=l97 sig_type=std_logic lab=VDD}
N 920 500 960 500 {lab=VDD}
C {lab_pin.sym} 960 500 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {pulls PG to VDD when disabled} 1040 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MP1 l=2u w=304u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 530 1860 530 {lab=R1}
C {lab_pin.sym} 1860 530 0 1 {name=l99 sig_type=std_logic lab=R1}
N 1780 500 1740 500 {lab=PG}
C {lab_pin.sym} 1740 500 0 0 {name=l100 sig_type=std_logic lab=PG}
N 1820 470 1860 470 {lab=VDD}
C {lab_pin.sym} 1860 470 0 1 {name=l101 sig_type=std_logic lab=VDD}
N 1820 500 1860 500 {lab=VDD}
C {lab_pin.sym} 1860 500 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {38 units: 190 uA into MR1 at code 8} 1940 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 500 0 0 {name=MP3 l=2u w=656u ng=82 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2720 530 2760 530 {lab=R3}
C {lab_pin.sym} 2760 530 0 1 {name=l103 sig_type=std_logic lab=R3}
N 2680 500 2640 500 {lab=PG}
C {lab_pin.sym} 2640 500 0 0 {name=l104 sig_type=std_logic lab=PG}
N 2720 470 2760 470 {lab=VDD}
C {lab_pin.sym} 2760 470 0 1 {name=l105 sig_type=std_logic lab=VDD}
N 2720 500 2760 500 {lab=VDD}
C {lab_pin.sym} 2760 500 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {82 units: 410 uA into MR3 at code 8,
set for 13.3 mA from the supply at
tt_1v20_27c} 2840 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 850 0 0 {name=MR2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 820 1860 820 {lab=R1}
C {lab_pin.sym} 1860 820 0 1 {name=l107 sig_type=std_logic lab=R1}
N 1780 850 1740 850 {lab=VDD}
C {lab_pin.sym} 1740 850 0 0 {name=l108 sig_type=std_logic lab=VDD}
N 1820 880 1860 880 {lab=R1DRAIN}
C {lab_pin.sym} 1860 880 0 1 {name=l109 sig_type=std_logic lab=R1DRAIN}
N 1820 850 1860 850 {lab=VSS}
C {lab_pin.sym} 1860 850 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {one 5u finger of M2 at its density, gate on
VDD like M2, so MR1 sees the drain voltage
of M1 at every corner} 1940 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1150 0 0 {name=MR1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 1120 1860 1120 {lab=R1DRAIN}
C {lab_pin.sym} 1860 1120 0 1 {name=l111 sig_type=std_logic lab=R1DRAIN}
N 1780 1150 1740 1150 {lab=R1}
C {lab_pin.sym} 1740 1150 0 0 {name=l112 sig_type=std_logic lab=R1}
N 1820 1180 1860 1180 {lab=VSS}
C {lab_pin.sym} 1860 1180 0 1 {name=l113 sig_type=std_logic lab=VSS}
N 1820 1150 1860 1150 {lab=VSS}
C {lab_pin.sym} 1860 1150 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {two whole 5u fingers of M1, L=0.13u, at its
density: 3.4 mV threshold sigma, and M1
carries 32 times MR1 within -2% to +4%
over the corners} 1940 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1150 0 0 {name=MR3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 1120 2760 1120 {lab=R3}
C {lab_pin.sym} 2760 1120 0 1 {name=l115 sig_type=std_logic lab=R3}
N 2680 1150 2640 1150 {lab=R3}
C {lab_pin.sym} 2640 1150 0 0 {name=l116 sig_type=std_logic lab=R3}
N 2720 1180 2760 1180 {lab=VSS}
C {lab_pin.sym} 2760 1180 0 1 {name=l117 sig_type=std_logic lab=VSS}
N 2720 1150 2760 1150 {lab=VSS}
C {lab_pin.sym} 2760 1150 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {two whole 5u fingers of M3, L=0.13u: M3 runs
1% to 11% above this density over the
corners, since its drain sits above its gate} 2840 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1550 0 0 {name=RF1 w=0.5u l=12u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1800 1520 1760 1520 {lab=R1}
C {lab_pin.sym} 1760 1520 0 0 {name=l119 sig_type=std_logic lab=R1}
N 1800 1580 1760 1580 {lab=VB1}
C {lab_pin.sym} 1760 1580 0 0 {name=l120 sig_type=std_logic lab=VB1}
T {6.4k: with 1/gm of MR1, CF1 and the 2.5 pF
behind Rb1 set the start-up of VB1} 1940 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1800 0 0 {name=CF1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 1800 1770 1760 1770 {lab=VB1}
C {lab_pin.sym} 1760 1770 0 0 {name=l121 sig_type=std_logic lab=VB1}
N 1800 1830 1760 1830 {lab=VSS}
C {lab_pin.sym} 1760 1830 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {1.35 pF, 0.15 nV/rtHz left at 1.8 GHz} 1940 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2050 0 0 {name=MOFF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 2020 1860 2020 {lab=VB1}
C {lab_pin.sym} 1860 2020 0 1 {name=l123 sig_type=std_logic lab=VB1}
N 1780 2050 1740 2050 {lab=ENB}
C {lab_pin.sym} 1740 2050 0 0 {name=l124 sig_type=std_logic lab=ENB}
N 1820 2080 1860 2080 {lab=VSS}
C {lab_pin.sym} 1860 2080 0 1 {name=l125 sig_type=std_logic lab=VSS}
N 1820 2050 1860 2050 {lab=VSS}
C {lab_pin.sym} 1860 2050 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {clears VB1 and CF1 when disabled} 1940 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 1550 0 0 {name=RF3 w=0.5u l=16u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2700 1520 2660 1520 {lab=R3}
C {lab_pin.sym} 2660 1520 0 0 {name=l127 sig_type=std_logic lab=R3}
N 2700 1580 2660 1580 {lab=VB3}
C {lab_pin.sym} 2660 1580 0 0 {name=l128 sig_type=std_logic lab=VB3}
T {8.5k: M3 gate load is lighter, so a
larger R for the same settling as VB1} 2840 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 1800 0 0 {name=CF3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 2700 1770 2660 1770 {lab=VB3}
C {lab_pin.sym} 2660 1770 0 0 {name=l129 sig_type=std_logic lab=VB3}
N 2700 1830 2660 1830 {lab=VSS}
C {lab_pin.sym} 2660 1830 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {1.35 pF, same as CF1} 2840 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2050 0 0 {name=MOFF3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 2020 2760 2020 {lab=VB3}
C {lab_pin.sym} 2760 2020 0 1 {name=l131 sig_type=std_logic lab=VB3}
N 2680 2050 2640 2050 {lab=ENB}
C {lab_pin.sym} 2640 2050 0 0 {name=l132 sig_type=std_logic lab=ENB}
N 2720 2080 2760 2080 {lab=VSS}
C {lab_pin.sym} 2760 2080 0 1 {name=l133 sig_type=std_logic lab=VSS}
N 2720 2050 2760 2050 {lab=VSS}
C {lab_pin.sym} 2760 2050 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {clears VB3 and CF3 when disabled} 2840 2020 0 0 0.2 0.2 {}
C {ipin.sym} -700 -1300 0 0 {name=p1 lab=IREF}
C {ipin.sym} -700 -1240 0 0 {name=p2 lab=EN}
C {ipin.sym} -700 -1180 0 0 {name=p3 lab=ITRIM3}
C {ipin.sym} -700 -1120 0 0 {name=p4 lab=ITRIM2}
C {ipin.sym} -700 -1060 0 0 {name=p5 lab=ITRIM1}
C {ipin.sym} -700 -1000 0 0 {name=p6 lab=ITRIM0}
C {opin.sym} -700 -940 0 0 {name=p7 lab=VB1}
C {opin.sym} -700 -880 0 0 {name=p8 lab=VB3}
C {iopin.sym} -700 -820 0 0 {name=p9 lab=VDD}
C {iopin.sym} -700 -760 0 0 {name=p10 lab=VSS}
