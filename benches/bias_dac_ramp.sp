bias_dac start with EN tied to a rising supply
.param ramp=1u en_tied=1

* supply ramp and reference
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd iref 50u

* EN follows the supply, or rises 1 us after the ramp for the reference run
ven_late en_late 0 pwl(0 0 {ramp + 1u} 0 {ramp + 1.0001u} {vdd})
ben en_source 0 v = {en_tied}*v(vdd) + {1 - en_tied}*v(en_late)
ren en_source en 1k

* reset code 1000 from the supply, through the 1 kohm of a CMOS driver
bit3 it3_source 0 v = v(vdd)
rit3 it3_source it3 1k
vit2 it2_source 0 0
rit2 it2_source it2 1k
vit1 it1_source 0 0
rit1 it1_source it1 1k
vit0 it0_source 0 0
rit0 it0_source it0 1k

* bias_dac alone, with its outputs open
xdut iref en it3 it2 it1 it0 vb1 vb3 vdd 0 bias_dac

.control
set num_threads=1
save vdd#branch

* reference current, 2 us after an EN edge on a steady supply
alterparam ramp = 1u
alterparam en_tied = 0
reset
tran 2n 4.2u 0 10n
let idd = -vdd#branch
let idd_reference = 0
meas tran idd_reference avg idd from=4u to=4.2u
let reference = idd_reference*1000
echo "idd_reference_ma = $&reference"
set reference = "$&idd_reference"

* EN tied to the supply, ramps of 1 us and 100 us, current 2 us after the ramp
alterparam en_tied = 1
foreach ramp 1 100
  alterparam ramp = {$ramp}u
  reset
  let stop = ($ramp + 2.2)*1e-6
  let start = ($ramp + 2)*1e-6
  set stop = "$&stop"
  set start = "$&start"
  tran 2n $stop 0 10n
  let idd = -vdd#branch
  let idd_end = 0
  meas tran idd_end avg idd from=$start to=$stop
  let error = (idd_end/$reference - 1)*100
  echo "ramp_{$ramp}us_error_pct = $&error"
end
.endc
.end
