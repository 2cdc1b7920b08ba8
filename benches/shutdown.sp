kowtrim_lna supply current with EN low
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/kowtrim_lna.spice
.include $ROOT/benches/pins.inc

* supplies and reference
* IREF keeps its 50 uA from the supply while EN is low, and the disabled bias DAC sinks it to VSS. The source
* draws from the supply ahead of vsense, so that its current is not counted as the macro's.
vdd vdd 0 {vdd}
vsense vdd vdd_pin dc 0
iref vdd iref 50u

* Ls return bond wire
llsgnd lsgnd lsgnd_wire 0.5n
rlsgnd lsgnd_wire 0 0.1

* quiet 50 ohm source and load
vsrc src 0 dc 0
rsrc src rfin 50
xdut rfin rfout vdd_pin 0 iref en ct3 ct2 ct1 ct0 it3 it2 it1 it0 lsgnd kowtrim_lna
rload rfout 0 50

.control
set num_threads=1
save vsense#branch v(en)

* hold EN low from the start, with the trims at their reset codes
alterparam enable=0
alterparam pins_start=1
reset

* average the current into the VDD pin after the start
* Step at 10 ns, because nothing moves with EN low and at a 1 ns step the nanoamperes through vsense fall to
* ngspice's convergence floor, where the step collapses (at 113 ns at tt_1v20_27c). Integrate at first order
* for the same reason: the second-order step collapsed at 10.2 ns at ff_1v32_m40c on the unit-cell bank.
option maxord=1
tran 10n 1u 0 10n
let idd = vsense#branch*1e6
meas tran idd_shutdown avg idd from=900n to=1u
meas tran en_max max v(en) from=0 to=1u
echo "en_max_v = $&en_max"
echo "idd_shutdown_ua = $&idd_shutdown"
.endc
.end
