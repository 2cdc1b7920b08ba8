* Bias loops, schematic form with three fingers in the replica of M1
.subckt bias_dac IREF EN ITRIM3 ITRIM2 ITRIM1 ITRIM0 VB1 VB3 VDD VSS
*.PININFO IREF:I EN:I ITRIM3:I ITRIM2:I ITRIM1:I ITRIM0:I VB1:O VB3:O VDD:B VSS:B
XRS0 VDD RS_1 VSS rsil w=1u l=79.6u m=1 b=0
XRS1 RS_1 X1 VSS rsil w=1u l=79.6u m=1 b=0
XMR2 X1 VDD Z1 VSS sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMR1 Z1 VB1 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=3 m=1
XRDA VDD X3T VSS rsil w=1u l=72.5u m=1 b=0
XRDB X3T X3 VSS rsil w=1u l=61u m=1 b=0
XMR3 X3 VB3 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XMPB1 VB1 GP X1 VDD sg13_lv_pmos w=32u l=2u ng=4 m=1
XMNB1 VB1 NA VSS VSS sg13_lv_nmos w=2u l=4u ng=2 m=1
XMPB3 VB3 GP X3T VDD sg13_lv_pmos w=32u l=2u ng=4 m=1
XMNB3 VB3 NA VSS VSS sg13_lv_nmos w=2u l=4u ng=2 m=1
XCF1 VB1 VSS cap_cmim w=30u l=30u m=1
XMOFF1 VB1 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCF3 VB3 VSS cap_cmim w=30u l=30u m=1
XMOFF3 VB3 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

* a device with the replica's local net names in another cell, which stays
.subckt lna_stage1 G SRC TANK VB1 VDD VSS
XM1 Z1 G SRC VSS sg13_lv_nmos w=80u l=0.13u ng=16 m=1
XDUMMY Z1 VB1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XRB1 VB1 G VSS rppd w=0.5u l=38u m=1 b=0
.ends

.subckt lna_core RFOUT VDD VSS IREF EN CTRIM3 CTRIM2 CTRIM1 CTRIM0 ITRIM3 ITRIM2 ITRIM1 ITRIM0 LNA_IN SRC TANK
xbias IREF EN ITRIM3 ITRIM2 ITRIM1 ITRIM0 VB1 VB3 VDD VSS bias_dac
xstage1 G SRC TANK VB1 VDD VSS lna_stage1
.ends lna_core
