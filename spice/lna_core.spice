* Drawn core of kowtrim_lna

.subckt lna_core RFOUT VDD VSS IREF EN CTRIM3 CTRIM2 CTRIM1 CTRIM0 ITRIM3 ITRIM2 ITRIM1 ITRIM0 LNA_IN SRC TANK

* bias and trim
xbias IREF EN ITRIM3 ITRIM2 ITRIM1 ITRIM0 VB1 VB3 VDD VSS bias_dac
xbank LNA_IN G CTRIM3 CTRIM2 CTRIM1 CTRIM0 VSS cap_bank

* signal path
xstage1 G SRC TANK VB1 VDD VSS lna_stage1
xstage2 TANK VB3 RFOUT VDD VSS lna_stage2

* supply decoupling
xdecap VDD VSS supply_decap

.ends lna_core
