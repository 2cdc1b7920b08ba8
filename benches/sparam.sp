kowtrim_lna S-parameters from 0.1 to 10 GHz
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/kowtrim_lna.spice
.include $ROOT/benches/pins.inc

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* Ls return bond wire
llsgnd lsgnd lsgnd_wire 0.5n
rlsgnd lsgnd_wire 0 0.1

* 50 ohm ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xdut rfin rfout vdd 0 iref en ct3 ct2 ct1 ct0 it3 it2 it1 it0 lsgnd kowtrim_lna

.control
set num_threads=1
let Rbase = 50
save vdd#branch

* supply current of the operating point at the reset codes
op
let idd_op = -vdd#branch*1000
echo "idd_op_ma = $&idd_op"

* sweep both trims at 0, 8 and 15
foreach ccode 0 8 15
  foreach icode 0 8 15
    alterparam ctrim=$ccode
    alterparam itrim=$icode
    reset
    sp lin 991 0.1e9 10e9
    let Rbase = 50
    wrs2p sparam_c{$ccode}_i{$icode}.s2p
    echo "wrote sparam_c{$ccode}_i{$icode}.s2p"
  end
end
.endc
.end
