kowtrim_lna S-parameters from 0.1 to 10 GHz
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/kowtrim_lna.spice

.param ctrim=8 itrim=8

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 50u
ven en 0 {vdd}

* trim pins from the two codes
vct3 ct3 0 {vdd*floor(ctrim/8)}
vct2 ct2 0 {vdd*(floor(ctrim/4)-2*floor(ctrim/8))}
vct1 ct1 0 {vdd*(floor(ctrim/2)-2*floor(ctrim/4))}
vct0 ct0 0 {vdd*(ctrim-2*floor(ctrim/2))}
vit3 it3 0 {vdd*floor(itrim/8)}
vit2 it2 0 {vdd*(floor(itrim/4)-2*floor(itrim/8))}
vit1 it1 0 {vdd*(floor(itrim/2)-2*floor(itrim/4))}
vit0 it0 0 {vdd*(itrim-2*floor(itrim/2))}

* 50 ohm ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xdut rfin rfout vdd 0 iref en ct3 ct2 ct1 ct0 it3 it2 it1 it0 kowtrim_lna

.control
set num_threads=1
let Rbase = 50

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
