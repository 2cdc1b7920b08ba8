kowtrim_lna supply power at the reset codes
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/kowtrim_lna.spice

* supplies and reference
* IREF is drawn from VDD so that the reference current counts in the power.
vdd vdd 0 {vdd}
iref vdd iref 50u
ven en 0 pulse(0 {vdd} 10n 1n 1n 10u 20u)

* trim pins at the reset code 1000
vct3 ct3 0 {vdd}
vct2 ct2 0 0
vct1 ct1 0 0
vct0 ct0 0 0
vit3 it3 0 {vdd}
vit2 it2 0 0
vit1 it1 0 0
vit0 it0 0 0

* quiet 50 ohm ports
rsrc rfin 0 50
xdut rfin rfout vdd 0 iref en ct3 ct2 ct1 ct0 it3 it2 it1 it0 kowtrim_lna
rload rfout 0 50

.control
set num_threads=1
save vdd#branch v(vdd)

* idle current once enabled and settled
tran 1n 1500n 0 1n
let supply_power = -vdd#branch*v(vdd)*1000
meas tran power_idle avg supply_power from=1300n to=1500n
echo "power_mw = $&power_idle"
.endc
.end
