* Bias loops, extracted form: flat lna_core with the replicas' fingers apart, one with its diffusions swapped
* lna_core, extracted by Magic
.subckt lna_core RFOUT VDD VSS IREF EN CTRIM3 CTRIM2 CTRIM1 CTRIM0 ITRIM3 ITRIM2 ITRIM1 ITRIM0 LNA_IN SRC TANK
X0 xbias_z1 vb1 VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X1 xbias_x1 VDD xbias_z1 VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X2 VSS vb1 xbias_z1 VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X3 xbias_x3 vb3 VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X4 VSS vb3
+ xbias_x3 VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X5 vb1 xbias_gp xbias_x1 VDD sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u pre_layout=0
X6 vb1 xbias_na VSS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X7 xbias_x3t xbias_gp vb3 VDD sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u pre_layout=0
X8 VSS xbias_na vb3 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X9 vb1 VSS cap_cmim l=30u w=30u
X10 vb3 VSS cap_cmim l=30u w=30u
X11 vb1 xstage1_g VSS rppd l=38u w=0.5u
X12 TANK xstage1_g SRC VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X13 xbias_z1 vb3 VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=1u l=0.13u pre_layout=0
X14 VDD xbias_rs_1 VSS rsil l=79.6u w=1u
X15 xbias_rs_1 xbias_x1 VSS rsil l=79.6u w=1u
Cw0 vb1 VSS 1.21e-15
Cw1 xbias_z1 vb1 4.16e-15
Cw2 vb3 xbias_x3 2.05e-15
.ends lna_core
