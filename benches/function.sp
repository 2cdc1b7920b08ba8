kowtrim_lna start-up and transient gain
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/kowtrim_lna.spice
.include $ROOT/benches/pins.inc

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* Ls return bond wire
llsgnd lsgnd lsgnd_wire 0.5n
rlsgnd lsgnd_wire 0 0.1

* 50 ohm port with a -30 dBm tone, off during start-up
.param tone_amplitude=0
vsrc src 0 sin(0 {tone_amplitude} 1.8e9)
rsrc src rfin 50
xdut rfin rfout vdd 0 iref en ct3 ct2 ct1 ct0 it3 it2 it1 it0 lsgnd kowtrim_lna
rload rfout 0 50

.control
set num_threads=1
save vdd#branch v(rfout)

* start up from EN with no signal at a coarse step
alterparam pins_start=0
reset
tran 1n 1500n 0 1n
let idd = -vdd#branch
meas tran idd_final avg idd from=1300n to=1500n
let deviation = abs(idd/idd_final - 1)
meas tran settled when deviation=0.05 cross=last
let startup = (settled - 10e-9)*1e9
echo "startup_ns = $&startup"

* gain over 20 cycles from the enabled state
* The -30 dBm available from 50 ohm is 20 mV peak at the source. The window starts 40 ns after the tone.
alterparam pins_start=1
alterparam tone_amplitude=0.02
reset
tran 5p 51.2n 40n 5p
meas tran vout_rms rms v(rfout) from=40n to=51.111n
let gain = 20*log10(2*sqrt(2)*vout_rms/0.02)
echo "gain_db = $&gain"
.endc
.end
