kowtrim_lna noise figure at 1.8 GHz
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/kowtrim_lna.spice
.include $ROOT/benches/pins.inc

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* Ls return bond wire
llsgnd lsgnd lsgnd_wire 0.5n
rlsgnd lsgnd_wire 0 0.1

* noiseless source and load
* The source's 290 K noise is added in the figure below. An instance temp= on a resistor is offset by TNOM in
* ngspice 45, so it can't hold the source at 290 K.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
xdut rfin rfout vdd 0 iref en ct3 ct2 ct1 ct0 it3 it2 it1 it0 lsgnd kowtrim_lna
rload rfout 0 50 noisy=0

.control
set num_threads=1

* supply current of the operating point
op
let idd_op = -vdd#branch*1000
echo "idd_op_ma = $&idd_op"

* noise at 1.8 GHz
noise v(rfout) vsrc lin 1 1.8e9 1.8e9 1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_db = $&nf"
.endc
.end
