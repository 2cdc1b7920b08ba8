kowtrim_lna input resonance at every CTRIM code
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/kowtrim_lna.spice
.include $ROOT/benches/pins.inc

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* Ls return bond wire
llsgnd lsgnd lsgnd_wire 0.5n
rlsgnd lsgnd_wire 0 0.1

* 50 ohm source and load
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
xdut rfin rfout vdd 0 iref en ct3 ct2 ct1 ct0 it3 it2 it1 it0 lsgnd kowtrim_lna
rload rfout 0 50

.control
set num_threads=1
save vdd#branch v(rfin) vsrc#branch

* resonance at every code, ITRIM 8
* Each code gets a fresh operating point with every pin at its final level.
alterparam itrim = 8
alterparam pins_start = 1
let codes = vector(16)
let resonance = vector(16)
foreach ccode 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam ctrim = $ccode
  reset
  op
  let idd_op = -vdd#branch*1000
  echo "idd_op_ma = $&idd_op"
  ac lin 801 1.3e9 2.5e9
  let reactance = imag(v(rfin)/(-vsrc#branch))
  let f_res = 0
  meas ac f_res when reactance=0 rise=1
  let f_res_mhz = f_res/1e6
  echo "ctrim $ccode: resonance $&f_res_mhz MHz"
  set resonance_mhz = "$&f_res_mhz"
  setplot const
  let resonance[$ccode] = $resonance_mhz
end

* least and greatest fall of the resonance from one code to the next
setplot const
let steps = resonance[0,14] - resonance[1,15]
let least_step = vecmin(steps)
let greatest_step = vecmax(steps)
let f_res_c0 = resonance[0]
let f_res_c8 = resonance[8]
let f_res_c15 = resonance[15]
echo "least_step_mhz = $&least_step"
echo "greatest_step_mhz = $&greatest_step"
echo "f_res_c0_mhz = $&f_res_c0"
echo "f_res_c8_mhz = $&f_res_c8"
echo "f_res_c15_mhz = $&f_res_c15"
.endc
.end
