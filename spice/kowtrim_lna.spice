* kowtrim_lna with its lumped inductors

.subckt kowtrim_lna RFIN RFOUT VDD VSS IREF EN CTRIM3 CTRIM2 CTRIM1 CTRIM0 ITRIM3 ITRIM2 ITRIM1 ITRIM0 LSGND
.param omega0 = {2*3.141592653589793*1.8e9}
.param lg_value = 11.620n
.param ls_value = 0.500n
.param lload_value = 5n

xcore RFOUT VDD VSS IREF EN CTRIM3 CTRIM2 CTRIM1 CTRIM0 ITRIM3 ITRIM2 ITRIM1 ITRIM0 LNA_IN SRC TANK lna_core

* inductors with series loss set by Q at 27 C and the metal's temperature coefficient
* Ls returns on its own pin LSGND, whose 0.5 nH bond wire completes the 1.1 nH of degeneration.
lg RFIN lg_loss {lg_value}
rlg lg_loss LNA_IN {omega0*lg_value/10} tc1=3.9e-3
ls SRC ls_loss {ls_value}
rls ls_loss LSGND {omega0*ls_value/15} tc1=3.9e-3
lload VDD lload_loss {lload_value}
rlload lload_loss TANK {omega0*lload_value/8} tc1=3.9e-3
.ends kowtrim_lna
