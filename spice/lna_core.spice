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

* estimated wire loads
xwires LNA_IN G SRC TANK VB1 VB3 RFOUT VSS lna_core_wires
.ends lna_core

* Wire loads between the blocks, estimated before layout. The instance above is removed once the core is
* drawn and extracted. MIM bottom plates are counted at about 20 aF/um2 because cap_cmim's model has none.
.subckt lna_core_wires LNA_IN G SRC TANK VB1 VB3 RFOUT VSS
xw_lna_in LNA_IN VSS cparasitic c=60f
xw_g G VSS cparasitic c=30f
xw_src SRC VSS cparasitic c=30f
xw_tank TANK VSS cparasitic c=66f
xw_vb1 VB1 VSS cparasitic c=10f
xw_vb3 VB3 VSS cparasitic c=10f
xw_rfout RFOUT VSS cparasitic c=40f
.ends lna_core_wires
