kowtrim_lna supply power at the reset codes
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/kowtrim_lna.spice
.include $ROOT/benches/pins.inc

* supplies and reference
* IREF is drawn from VDD so that the reference current counts in the power.
vdd vdd 0 {vdd}
iref vdd iref 50u

* Ls return bond wire
llsgnd lsgnd lsgnd_wire 0.5n
rlsgnd lsgnd_wire 0 0.1

* quiet 50 ohm ports
rsrc rfin 0 50
xdut rfin rfout vdd 0 iref en ct3 ct2 ct1 ct0 it3 it2 it1 it0 lsgnd kowtrim_lna
rload rfout 0 50

.control
set num_threads=1
save vdd#branch v(vdd)

* idle current once enabled from the disabled chip
alterparam pins_start=0
reset
tran 1n 1500n 0 1n
let supply_power = -vdd#branch*v(vdd)*1000
meas tran power_idle avg supply_power from=1300n to=1500n
echo "power_mw = $&power_idle"
.endc
.end
