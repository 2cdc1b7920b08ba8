kowtrim_lna two-tone test at 1.8 and 1.805 GHz
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/kowtrim_lna.spice
.include $ROOT/benches/pins.inc

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* Ls return bond wire
llsgnd lsgnd lsgnd_wire 0.5n
rlsgnd lsgnd_wire 0 0.1

* two tones of -30 dBm available each, 20 mV peak at the source
vtone1 src tone2 dc 0 sin(0 0.02 1.8e9)
vtone2 tone2 0 dc 0 sin(0 0.02 1.805e9)
rsrc src rfin 50
xdut rfin rfout vdd 0 iref en ct3 ct2 ct1 ct0 it3 it2 it1 it0 lsgnd kowtrim_lna
rload rfout 0 50

.control
set num_threads=1
save v(src) v(rfout)

* one 200 ns beat after 60 ns to settle
* The step is a 32nd of the 1.8 GHz period, so the window holds exactly 11520 points and every tone and product
* falls on a 5 MHz bin.
tran 17.3611111111e-12 260n 0 17.3611111111e-12
linearize v(src) v(rfout)
wrdata two_tone.txt v(src) v(rfout)
echo "wrote two_tone.txt"
.endc
.end
