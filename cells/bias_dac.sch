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
T {reference resistor, replicas at the drain voltages of M1 and M3, comparators} 0 380 0 0 0.4 0.4 {}
T {compensation and shutdown} 1200 1450 0 0 0.4 0.4 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MSF l=0.13u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -230 60 -230 {lab=SUM}
C {lab_pin.sym} 60 -230 0 1 {name=l29 sig_type=std_logic lab=SUM}
N -20 -200 -60 -200 {lab=ENI}
C {lab_pin.sym} -60 -200 0 0 {name=l30 sig_type=std_logic lab=ENI}
N 20 -170 60 -170 {lab=NUF}
C {lab_pin.sym} 60 -170 0 1 {name=l31 sig_type=std_logic lab=NUF}
N 20 -200 60 -200 {lab=VSS}
C {lab_pin.sym} 60 -200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {one 1u finger a unit: a 0.5u finger left
the DAC 1.6% short at 1.08 V and ss, -40 C} 140 -230 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -230 960 -230 {lab=SUM}
C {lab_pin.sym} 960 -230 0 1 {name=l37 sig_type=std_logic lab=SUM}
N 880 -200 840 -200 {lab=ITRIM0}
C {lab_pin.sym} 840 -200 0 0 {name=l38 sig_type=std_logic lab=ITRIM0}
N 920 -170 960 -170 {lab=NU0}
C {lab_pin.sym} 960 -170 0 1 {name=l39 sig_type=std_logic lab=NU0}
N 920 -200 960 -200 {lab=VSS}
C {lab_pin.sym} 960 -200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {one 1u finger a unit: a 0.5u finger left
the DAC 1.6% short at 1.08 V and ss, -40 C} 1040 -230 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MS1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 -230 1860 -230 {lab=SUM}
C {lab_pin.sym} 1860 -230 0 1 {name=l45 sig_type=std_logic lab=SUM}
N 1780 -200 1740 -200 {lab=ITRIM1}
C {lab_pin.sym} 1740 -200 0 0 {name=l46 sig_type=std_logic lab=ITRIM1}
N 1820 -170 1860 -170 {lab=NU1}
C {lab_pin.sym} 1860 -170 0 1 {name=l47 sig_type=std_logic lab=NU1}
N 1820 -200 1860 -200 {lab=VSS}
C {lab_pin.sym} 1860 -200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {one 1u finger a unit: a 0.5u finger left
the DAC 1.6% short at 1.08 V and ss, -40 C} 1940 -230 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -200 0 0 {name=MS2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 -230 2760 -230 {lab=SUM}
C {lab_pin.sym} 2760 -230 0 1 {name=l53 sig_type=std_logic lab=SUM}
N 2680 -200 2640 -200 {lab=ITRIM2}
C {lab_pin.sym} 2640 -200 0 0 {name=l54 sig_type=std_logic lab=ITRIM2}
N 2720 -170 2760 -170 {lab=NU2}
C {lab_pin.sym} 2760 -170 0 1 {name=l55 sig_type=std_logic lab=NU2}
N 2720 -200 2760 -200 {lab=VSS}
C {lab_pin.sym} 2760 -200 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {one 1u finger a unit: a 0.5u finger left
the DAC 1.6% short at 1.08 V and ss, -40 C} 2840 -230 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -200 0 0 {name=MS3 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 -230 3660 -230 {lab=SUM}
C {lab_pin.sym} 3660 -230 0 1 {name=l61 sig_type=std_logic lab=SUM}
N 3580 -200 3540 -200 {lab=ITRIM3}
C {lab_pin.sym} 3540 -200 0 0 {name=l62 sig_type=std_logic lab=ITRIM3}
N 3620 -170 3660 -170 {lab=NU3}
C {lab_pin.sym} 3660 -170 0 1 {name=l63 sig_type=std_logic lab=NU3}
N 3620 -200 3660 -200 {lab=VSS}
C {lab_pin.sym} 3660 -200 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {one 1u finger a unit: a 0.5u finger left
the DAC 1.6% short at 1.08 V and ss, -40 C} 3740 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -200 0 0 {name=MCAS l=0.6u w=80u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4520 -230 4560 -230 {lab=VRT}
C {lab_pin.sym} 4560 -230 0 1 {name=l65 sig_type=std_logic lab=VRT}
N 4480 -200 4440 -200 {lab=VC}
C {lab_pin.sym} 4440 -200 0 0 {name=l66 sig_type=std_logic lab=VC}
N 4520 -170 4560 -170 {lab=SUM}
C {lab_pin.sym} 4560 -170 0 1 {name=l67 sig_type=std_logic lab=SUM}
N 4520 -200 4560 -200 {lab=VSS}
C {lab_pin.sym} 4560 -200 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {holds SUM while VRT follows VDD: at L=0.6u
SUM moved 11 mV from 1.08 to 1.32 V at ss,
-40 C, against 16 mV at 0.3u} 4640 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -800 0 0 {name=MC2 l=0.6u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4520 -830 4560 -830 {lab=VC}
C {lab_pin.sym} 4560 -830 0 1 {name=l69 sig_type=std_logic lab=VC}
N 4480 -800 4440 -800 {lab=VC}
C {lab_pin.sym} 4440 -800 0 0 {name=l70 sig_type=std_logic lab=VC}
N 4520 -770 4560 -770 {lab=YB}
C {lab_pin.sym} 4560 -770 0 1 {name=l71 sig_type=std_logic lab=YB}
N 4520 -800 4560 -800 {lab=VSS}
C {lab_pin.sym} 4560 -800 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {one MCAS finger at 5 uA, MCAS density
at the reset code} 4640 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -500 0 0 {name=MB2 l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4520 -530 4560 -530 {lab=YB}
C {lab_pin.sym} 4560 -530 0 1 {name=l73 sig_type=std_logic lab=YB}
N 4480 -500 4440 -500 {lab=YB}
C {lab_pin.sym} 4440 -500 0 0 {name=l74 sig_type=std_logic lab=YB}
N 4520 -470 4560 -470 {lab=VSS}
C {lab_pin.sym} 4560 -470 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 4520 -500 4560 -500 {lab=VSS}
C {lab_pin.sym} 4560 -500 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {8 DAC units at 5 uA set SUM near 0.4 V,
which leaves VC room below VDD at 1.08 V} 4640 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -800 0 0 {name=MOFFC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5420 -830 5460 -830 {lab=VC}
C {lab_pin.sym} 5460 -830 0 1 {name=l77 sig_type=std_logic lab=VC}
N 5380 -800 5340 -800 {lab=ENB}
C {lab_pin.sym} 5340 -800 0 0 {name=l78 sig_type=std_logic lab=ENB}
N 5420 -770 5460 -770 {lab=VSS}
C {lab_pin.sym} 5460 -770 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 5420 -800 5460 -800 {lab=VSS}
C {lab_pin.sym} 5460 -800 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {clears VC when disabled} 5540 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 100 0 0 {name=MTC l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5420 70 5460 70 {lab=PC}
C {lab_pin.sym} 5460 70 0 1 {name=l81 sig_type=std_logic lab=PC}
N 5380 100 5340 100 {lab=IREF}
C {lab_pin.sym} 5340 100 0 0 {name=l82 sig_type=std_logic lab=IREF}
N 5420 130 5460 130 {lab=VSS}
C {lab_pin.sym} 5460 130 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 5420 100 5460 100 {lab=VSS}
C {lab_pin.sym} 5460 100 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {2 DAC units: 5 uA from IREF, so the
cascode bias does not move with VDD} 5540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -1300 0 0 {name=MPCD l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5420 -1270 5460 -1270 {lab=PC}
C {lab_pin.sym} 5460 -1270 0 1 {name=l85 sig_type=std_logic lab=PC}
N 5380 -1300 5340 -1300 {lab=PC}
C {lab_pin.sym} 5340 -1300 0 0 {name=l86 sig_type=std_logic lab=PC}
N 5420 -1330 5460 -1330 {lab=VDD}
C {lab_pin.sym} 5460 -1330 0 1 {name=l87 sig_type=std_logic lab=VDD}
N 5420 -1300 5460 -1300 {lab=VDD}
C {lab_pin.sym} 5460 -1300 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {2 PMOS units, about 0.3 V of room below
VDD at 1.08 V and ss, -40 C} 5540 -1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -1300 0 0 {name=MPC l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6320 -1270 6360 -1270 {lab=VC}
C {lab_pin.sym} 6360 -1270 0 1 {name=l89 sig_type=std_logic lab=VC}
N 6280 -1300 6240 -1300 {lab=PC}
C {lab_pin.sym} 6240 -1300 0 0 {name=l90 sig_type=std_logic lab=PC}
N 6320 -1330 6360 -1330 {lab=VDD}
C {lab_pin.sym} 6360 -1330 0 1 {name=l91 sig_type=std_logic lab=VDD}
N 6320 -1300 6360 -1300 {lab=VDD}
C {lab_pin.sym} 6360 -1300 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {copies 5 uA into MC2 and MB2} 6440 -1330 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 500 0 0 {name=RR0 w=0.5u l=75.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 470 -40 470 {lab=VDD}
C {lab_pin.sym} -40 470 0 0 {name=l93 sig_type=std_logic lab=VDD}
N 0 530 -40 530 {lab=RR_1}
C {lab_pin.sym} -40 530 0 0 {name=l94 sig_type=std_logic lab=RR_1}
T {rsil like Rd, 4.1k in four pieces: 0.22 V
at the reset code, the drop each replica's
load must match, and its temperature
coefficient cancels against theirs} 140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 500 0 0 {name=RR1 w=0.5u l=75.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 300 470 260 470 {lab=RR_1}
C {lab_pin.sym} 260 470 0 0 {name=l95 sig_type=std_logic lab=RR_1}
N 300 530 260 530 {lab=RR_2}
C {lab_pin.sym} 260 530 0 0 {name=l96 sig_type=std_logic lab=RR_2}
C {sg13g2_pr/rsil.sym} 600 500 0 0 {name=RR2 w=0.5u l=75.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 600 470 560 470 {lab=RR_2}
C {lab_pin.sym} 560 470 0 0 {name=l97 sig_type=std_logic lab=RR_2}
N 600 530 560 530 {lab=RR_3}
C {lab_pin.sym} 560 530 0 0 {name=l98 sig_type=std_logic lab=RR_3}
C {sg13g2_pr/rsil.sym} 900 500 0 0 {name=RR3 w=0.5u l=75.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 900 470 860 470 {lab=RR_3}
C {lab_pin.sym} 860 470 0 0 {name=l99 sig_type=std_logic lab=RR_3}
N 900 530 860 530 {lab=VRT}
C {lab_pin.sym} 860 530 0 0 {name=l100 sig_type=std_logic lab=VRT}
C {sg13g2_pr/rsil.sym} 0 900 0 0 {name=RS0 w=1u l=79.6u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 870 -40 870 {lab=VDD}
C {lab_pin.sym} -40 870 0 0 {name=l101 sig_type=std_logic lab=VDD}
N 0 930 -40 930 {lab=RS_1}
C {lab_pin.sym} -40 930 0 0 {name=l102 sig_type=std_logic lab=RS_1}
T {rsil, 1.1k in two pieces: 0.22 V at 200 uA} 140 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 900 0 0 {name=RS1 w=1u l=79.6u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 300 870 260 870 {lab=RS_1}
C {lab_pin.sym} 260 870 0 0 {name=l103 sig_type=std_logic lab=RS_1}
N 300 930 260 930 {lab=X1}
C {lab_pin.sym} 260 930 0 0 {name=l104 sig_type=std_logic lab=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MR2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 870 1260 870 {lab=X1}
C {lab_pin.sym} 1260 870 0 1 {name=l105 sig_type=std_logic lab=X1}
N 1180 900 1140 900 {lab=VDD}
C {lab_pin.sym} 1140 900 0 0 {name=l106 sig_type=std_logic lab=VDD}
N 1220 930 1260 930 {lab=Z1}
C {lab_pin.sym} 1260 930 0 1 {name=l107 sig_type=std_logic lab=Z1}
N 1220 900 1260 900 {lab=VSS}
C {lab_pin.sym} 1260 900 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {one 5u finger of M2 at its density, gate
on VDD like M2, so Z1 follows D1 of M1} 1340 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MR1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 1170 1260 1170 {lab=Z1}
C {lab_pin.sym} 1260 1170 0 1 {name=l109 sig_type=std_logic lab=Z1}
N 1180 1200 1140 1200 {lab=VB1}
C {lab_pin.sym} 1140 1200 0 0 {name=l110 sig_type=std_logic lab=VB1}
N 1220 1230 1260 1230 {lab=VSS}
C {lab_pin.sym} 1260 1230 0 1 {name=l111 sig_type=std_logic lab=VSS}
N 1220 1200 1260 1200 {lab=VSS}
C {lab_pin.sym} 1260 1200 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {two whole 5u fingers of M1, L=0.13u,
at its density and its drain voltage} 1340 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 900 0 0 {name=RDA w=1u l=72.5u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 2100 870 2060 870 {lab=VDD}
C {lab_pin.sym} 2060 870 0 0 {name=l113 sig_type=std_logic lab=VDD}
N 2100 930 2060 930 {lab=X3T}
C {lab_pin.sym} 2060 930 0 0 {name=l114 sig_type=std_logic lab=X3T}
T {rsil, 0.51k: the tap sits 0.22 V down} 2240 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 1200 0 0 {name=RDB w=1u l=61u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 2100 1170 2060 1170 {lab=X3T}
C {lab_pin.sym} 2060 1170 0 0 {name=l115 sig_type=std_logic lab=X3T}
N 2100 1230 2060 1230 {lab=X3}
C {lab_pin.sym} 2060 1230 0 0 {name=l116 sig_type=std_logic lab=X3}
T {rsil, 0.42k: with RDA 15 times Rd,
so X3 follows D3 of M3} 2240 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1200 0 0 {name=MR3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 1170 2760 1170 {lab=X3}
C {lab_pin.sym} 2760 1170 0 1 {name=l117 sig_type=std_logic lab=X3}
N 2680 1200 2640 1200 {lab=VB3}
C {lab_pin.sym} 2640 1200 0 0 {name=l118 sig_type=std_logic lab=VB3}
N 2720 1230 2760 1230 {lab=VSS}
C {lab_pin.sym} 2760 1230 0 1 {name=l119 sig_type=std_logic lab=VSS}
N 2720 1200 2760 1200 {lab=VSS}
C {lab_pin.sym} 2760 1200 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {two whole 5u fingers of M3, L=0.13u,
one fifteenth of M3 at its drain voltage} 2840 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 500 0 0 {name=MPR l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3620 530 3660 530 {lab=GP}
C {lab_pin.sym} 3660 530 0 1 {name=l121 sig_type=std_logic lab=GP}
N 3580 500 3540 500 {lab=GP}
C {lab_pin.sym} 3540 500 0 0 {name=l122 sig_type=std_logic lab=GP}
N 3620 470 3660 470 {lab=VRT}
C {lab_pin.sym} 3660 470 0 1 {name=l123 sig_type=std_logic lab=VRT}
N 3620 500 3660 500 {lab=VDD}
C {lab_pin.sym} 3660 500 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {4 PMOS units on one DAC unit: 2.5 uA,
weak inversion} 3740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 800 0 0 {name=MTR l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3620 770 3660 770 {lab=GP}
C {lab_pin.sym} 3660 770 0 1 {name=l125 sig_type=std_logic lab=GP}
N 3580 800 3540 800 {lab=IREF}
C {lab_pin.sym} 3540 800 0 0 {name=l126 sig_type=std_logic lab=IREF}
N 3620 830 3660 830 {lab=VSS}
C {lab_pin.sym} 3660 830 0 1 {name=l127 sig_type=std_logic lab=VSS}
N 3620 800 3660 800 {lab=VSS}
C {lab_pin.sym} 3660 800 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {one DAC unit, 2.5 uA} 3740 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 500 0 0 {name=MPA l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4520 530 4560 530 {lab=NA}
C {lab_pin.sym} 4560 530 0 1 {name=l129 sig_type=std_logic lab=NA}
N 4480 500 4440 500 {lab=GP}
C {lab_pin.sym} 4440 500 0 0 {name=l130 sig_type=std_logic lab=GP}
N 4520 470 4560 470 {lab=VRT}
C {lab_pin.sym} 4560 470 0 1 {name=l131 sig_type=std_logic lab=VRT}
N 4520 500 4560 500 {lab=VDD}
C {lab_pin.sym} 4560 500 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {takes the reference current at VRT,
interdigitated with MPB1 and MPB3} 4640 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 800 0 0 {name=MNA l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4520 770 4560 770 {lab=NA}
C {lab_pin.sym} 4560 770 0 1 {name=l133 sig_type=std_logic lab=NA}
N 4480 800 4440 800 {lab=NA}
C {lab_pin.sym} 4440 800 0 0 {name=l134 sig_type=std_logic lab=NA}
N 4520 830 4560 830 {lab=VSS}
C {lab_pin.sym} 4560 830 0 1 {name=l135 sig_type=std_logic lab=VSS}
N 4520 800 4560 800 {lab=VSS}
C {lab_pin.sym} 4560 800 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {2 DAC units: its drain sits near MNB1's
and MNB3's, so no pair moves with VDD} 4640 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 500 0 0 {name=MPB1 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5420 530 5460 530 {lab=VB1}
C {lab_pin.sym} 5460 530 0 1 {name=l137 sig_type=std_logic lab=VB1}
N 5380 500 5340 500 {lab=GP}
C {lab_pin.sym} 5340 500 0 0 {name=l138 sig_type=std_logic lab=GP}
N 5420 470 5460 470 {lab=X1}
C {lab_pin.sym} 5460 470 0 1 {name=l139 sig_type=std_logic lab=X1}
N 5420 500 5460 500 {lab=VDD}
C {lab_pin.sym} 5460 500 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {common gate on X1: VB1 rises while
the replica carries less than its share} 5540 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 800 0 0 {name=MNB1 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5420 770 5460 770 {lab=VB1}
C {lab_pin.sym} 5460 770 0 1 {name=l141 sig_type=std_logic lab=VB1}
N 5380 800 5340 800 {lab=NA}
C {lab_pin.sym} 5340 800 0 0 {name=l142 sig_type=std_logic lab=NA}
N 5420 830 5460 830 {lab=VSS}
C {lab_pin.sym} 5460 830 0 1 {name=l143 sig_type=std_logic lab=VSS}
N 5420 800 5460 800 {lab=VSS}
C {lab_pin.sym} 5460 800 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {sinks what MPA takes} 5540 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 500 0 0 {name=MPB3 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6320 530 6360 530 {lab=VB3}
C {lab_pin.sym} 6360 530 0 1 {name=l145 sig_type=std_logic lab=VB3}
N 6280 500 6240 500 {lab=GP}
C {lab_pin.sym} 6240 500 0 0 {name=l146 sig_type=std_logic lab=GP}
N 6320 470 6360 470 {lab=X3T}
C {lab_pin.sym} 6360 470 0 1 {name=l147 sig_type=std_logic lab=X3T}
N 6320 500 6360 500 {lab=VDD}
C {lab_pin.sym} 6360 500 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {common gate on X3T, as MPB1} 6440 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 800 0 0 {name=MNB3 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6320 770 6360 770 {lab=VB3}
C {lab_pin.sym} 6360 770 0 1 {name=l149 sig_type=std_logic lab=VB3}
N 6280 800 6240 800 {lab=NA}
C {lab_pin.sym} 6240 800 0 0 {name=l150 sig_type=std_logic lab=NA}
N 6320 830 6360 830 {lab=VSS}
C {lab_pin.sym} 6360 830 0 1 {name=l151 sig_type=std_logic lab=VSS}
N 6320 800 6360 800 {lab=VSS}
C {lab_pin.sym} 6360 800 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {sinks what MPA takes} 6440 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -1300 0 0 {name=MOFFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3620 -1270 3660 -1270 {lab=GP}
C {lab_pin.sym} 3660 -1270 0 1 {name=l153 sig_type=std_logic lab=GP}
N 3580 -1300 3540 -1300 {lab=ENI}
C {lab_pin.sym} 3540 -1300 0 0 {name=l154 sig_type=std_logic lab=ENI}
N 3620 -1330 3660 -1330 {lab=VDD}
C {lab_pin.sym} 3660 -1330 0 1 {name=l155 sig_type=std_logic lab=VDD}
N 3620 -1300 3660 -1300 {lab=VDD}
C {lab_pin.sym} 3660 -1300 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {pulls GP to VDD when disabled, so no
comparator conducts} 3740 -1330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=CF1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 1200 1570 1160 1570 {lab=VB1}
C {lab_pin.sym} 1160 1570 0 0 {name=l157 sig_type=std_logic lab=VB1}
N 1200 1630 1160 1630 {lab=VSS}
C {lab_pin.sym} 1160 1630 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {1.35 pF sets the loop's one pole: 5 to 16 MHz
of unity gain over the corners and codes} 1340 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2050 0 0 {name=MOFF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 2020 1260 2020 {lab=VB1}
C {lab_pin.sym} 1260 2020 0 1 {name=l159 sig_type=std_logic lab=VB1}
N 1180 2050 1140 2050 {lab=ENB}
C {lab_pin.sym} 1140 2050 0 0 {name=l160 sig_type=std_logic lab=ENB}
N 1220 2080 1260 2080 {lab=VSS}
C {lab_pin.sym} 1260 2080 0 1 {name=l161 sig_type=std_logic lab=VSS}
N 1220 2050 1260 2050 {lab=VSS}
C {lab_pin.sym} 1260 2050 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {clears VB1 and CF1 when disabled} 1340 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 1600 0 0 {name=CF3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 2700 1570 2660 1570 {lab=VB3}
C {lab_pin.sym} 2660 1570 0 0 {name=l163 sig_type=std_logic lab=VB3}
N 2700 1630 2660 1630 {lab=VSS}
C {lab_pin.sym} 2660 1630 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {1.35 pF, same as CF1} 2840 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2050 0 0 {name=MOFF3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2720 2020 2760 2020 {lab=VB3}
C {lab_pin.sym} 2760 2020 0 1 {name=l165 sig_type=std_logic lab=VB3}
N 2680 2050 2640 2050 {lab=ENB}
C {lab_pin.sym} 2640 2050 0 0 {name=l166 sig_type=std_logic lab=ENB}
N 2720 2080 2760 2080 {lab=VSS}
C {lab_pin.sym} 2760 2080 0 1 {name=l167 sig_type=std_logic lab=VSS}
N 2720 2050 2760 2050 {lab=VSS}
C {lab_pin.sym} 2760 2050 0 1 {name=l168 sig_type=std_logic lab=VSS}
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
