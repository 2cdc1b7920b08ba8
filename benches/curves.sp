kowtrim_lna datasheet curves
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
* The source's 290 K noise is added in the figure below, as in the noise bench.
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
xdut rfin rfout vdd 0 iref en ct3 ct2 ct1 ct0 it3 it2 it1 it0 lsgnd kowtrim_lna
rload rfout 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save vdd#branch v(rfin) v(rfout) vsrc#branch

* Results go to plain files in the run folder, because every analysis opens a new plot and hides the vectors of
* the last. Each operating point has every pin at its final level, and each transient starts disabled.

* noise figure from 0.5 to 4 GHz at the reset codes
alterparam ctrim = 8
alterparam itrim = 8
alterparam pins_start = 1
reset
op
let idd_op = -vdd#branch*1000
echo "idd_op_ma = $&idd_op"

* The noise analysis leaves its integrated plot current, so step back to the spectrum. 1.8 GHz is point 130 of the
* 10 MHz grid, since meas does not work on noise.
noise v(rfout) vsrc lin 351 0.5e9 4e9
setplot previous
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata nf_curve.txt nf
let f_check = frequency[130]/1e9
let nf_1g8 = nf[130]
let nf_least = vecmin(nf)
echo "noise figure at $&f_check GHz"
echo "nf_1g8_db = $&nf_1g8"
echo "nf_least_db = $&nf_least"
echo "wrote nf_curve.txt"

* input resonance at every capacitor code, ITRIM 8
echo "ctrim f_res_hz" > resonance_curve.txt
foreach ccode 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam ctrim = $ccode
  reset
  op
  let idd_op = -vdd#branch*1000
  echo "idd_op_ma = $&idd_op"
  ac lin 401 1e9 3e9
  let reactance = imag(v(rfin)/(-vsrc#branch))
  meas ac f_res when reactance=0 rise=1
  echo "$ccode $&f_res" >> resonance_curve.txt
  let f_res_mhz = f_res/1e6
  echo "ctrim $ccode: resonance at $&f_res_mhz MHz"
  if $ccode = 0
    echo "f_res_c0_mhz = $&f_res_mhz"
  end
  if $ccode = 15
    echo "f_res_c15_mhz = $&f_res_mhz"
  end
end
echo "wrote resonance_curve.txt"

* supply current at every bias code, CTRIM 8
* The DAC's loop has a second state at zero current, so each current comes from a transient after the EN edge.
echo "itrim idd_a" > supply_curve.txt
alterparam ctrim = 8
alterparam pins_start = 0
foreach icode 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam itrim = $icode
  reset
  tran 1n 1u 0 1n
  let idd = -vdd#branch
  meas tran idd_avg avg idd from=900n to=1u
  echo "$icode $&idd_avg" >> supply_curve.txt
  let idd_ma = idd_avg*1000
  echo "itrim $icode: supply current $&idd_ma mA"
  if $icode = 0
    echo "idd_i0_ma = $&idd_ma"
  end
  if $icode = 15
    echo "idd_i15_ma = $&idd_ma"
  end
end
echo "wrote supply_curve.txt"
.endc
.end
