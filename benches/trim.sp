kowtrim_lna trim search at one sample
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

* Results are kept in shell variables, because every analysis opens a new plot and hides the vectors of the last.
* Each measure starts from zero, because a failed measure keeps its old value.
* Each transient starts disabled and raises EN at 10 ns. Each operating point has every pin at its final level,
* so that an operating point that falls back to a transient search still finds the chip enabled.

* reset codes, supply current from a transient after the enable edge, so that no operating point search is needed
alterparam ctrim = 8
alterparam itrim = 8
alterparam pins_start = 0
reset
tran 1n 1u 0 1n
let idd = -vdd#branch
let idd_avg = 0
meas tran idd_avg avg idd from=900n to=1u
set idd_reset = "$&idd_avg"
alterparam pins_start = 1
reset
op
let idd_op = -vdd#branch*1000
echo "idd_op_ma = $&idd_op"
ac lin 181 1.4e9 2.3e9
let zin = v(rfin)/(-vsrc#branch)
let reactance = imag(zin)
let reflection = db((zin-50)/(zin+50))
let s11 = 0
meas ac s11 find reflection at=1.8e9
echo "s11_untrim_db = $&s11"

* bias first, because the bias moves the gate capacitance and with it the resonance
* bias code from the linear DAC, I = Iunit*(12 + code), then the best of its neighbours
let guess = floor(20*13.3e-3/$idd_reset - 12 + 0.5)
set icode_guess = "$&guess"
let candidates = vector(3) + guess - 1
set icode_best = 8
set error_best = 1e12
foreach icode $&candidates
  if $icode >= 0
    if $icode <= 15
      alterparam itrim = $icode
      alterparam pins_start = 0
      reset
      tran 1n 1u 0 1n
      let idd = -vdd#branch
      let idd_avg = 0
      meas tran idd_avg avg idd from=900n to=1u
      let error = abs(idd_avg - 13.3e-3)
      if error < $error_best
        set error_best = "$&error"
        set icode_best = $icode
      end
    end
  end
end
if $icode_guess > 15
  echo "bias code saturated at 15, the linear estimate was $icode_guess"
end
if $icode_guess < 0
  echo "bias code saturated at 0, the linear estimate was $icode_guess"
end
alterparam itrim = $icode_best
alterparam pins_start = 1

* then bisect the capacitor code at the trimmed bias, since a higher code lowers the resonance
* Each end keeps the resonance found there. Zero marks an end that the bisection never tried.
set low = 0
set high = 15
set f_low = 0
set f_high = 0
foreach step 1 2 3 4
  let middle = floor(($low + $high)/2)
  set middle = "$&middle"
  alterparam ctrim = $middle
  reset
  op
  let idd_op = -vdd#branch*1000
  echo "idd_op_ma = $&idd_op"
  ac lin 181 1.4e9 2.3e9
  let reactance = imag(v(rfin)/(-vsrc#branch))
  let f_try = 0
  meas ac f_try when reactance=0 rise=1
  if f_try > 1.8e9
    set low = $middle
    set f_low = "$&f_try"
  else
    set high = $middle
    set f_high = "$&f_try"
  end
end

* try code 0 or 15 where the bisection ended there
if $f_low = 0
  alterparam ctrim = $low
  reset
  op
  let idd_op = -vdd#branch*1000
  echo "idd_op_ma = $&idd_op"
  ac lin 181 1.4e9 2.3e9
  let reactance = imag(v(rfin)/(-vsrc#branch))
  let f_try = 0
  meas ac f_try when reactance=0 rise=1
  set f_low = "$&f_try"
end
if $f_high = 0
  alterparam ctrim = $high
  reset
  op
  let idd_op = -vdd#branch*1000
  echo "idd_op_ma = $&idd_op"
  ac lin 181 1.4e9 2.3e9
  let reactance = imag(v(rfin)/(-vsrc#branch))
  let f_try = 0
  meas ac f_try when reactance=0 rise=1
  set f_high = "$&f_try"
end

* take the nearer of the two codes left
set ccode_best = $high
if abs($f_low - 1.8e9) < abs($f_high - 1.8e9)
  set ccode_best = $low
end
alterparam ctrim = $ccode_best

* check at the chosen codes
alterparam pins_start = 0
reset
tran 1n 1u 0 1n
let idd = -vdd#branch
let idd_avg = 0
meas tran idd_avg avg idd from=900n to=1u
set idd_trim = "$&idd_avg"
alterparam pins_start = 1
reset
op
let idd_op = -vdd#branch*1000
echo "idd_op_ma = $&idd_op"
ac lin 181 1.4e9 2.3e9
let zin = v(rfin)/(-vsrc#branch)
let reactance = imag(zin)
let reflection = db((zin-50)/(zin+50))
let f_trim = 0
meas ac f_trim when reactance=0 rise=1
let s11 = 0
meas ac s11 find reflection at=1.8e9
let f_res_error = (f_trim/1.8e9 - 1)*100
echo "s11_trim_db = $&s11"
echo "f_res_error_pct = $&f_res_error"

* reset codes again, which must give the same chip
alterparam ctrim = 8
alterparam itrim = 8
alterparam pins_start = 0
reset
tran 1n 1u 0 1n
let idd = -vdd#branch
let idd_avg = 0
meas tran idd_avg avg idd from=900n to=1u
let bias_error = ($idd_trim/13.3e-3 - 1)*100
let repeat_delta = (idd_avg/$idd_reset - 1)*100
echo "bias_error_pct = $&bias_error"
echo "repeat_idd_delta_pct = $&repeat_delta"
echo "ctrim_code = $ccode_best"
echo "itrim_code = $icode_best"
.endc
.end
