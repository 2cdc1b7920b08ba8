kowtrim_lna supply current over the ITRIM codes
.include $ROOT/spice/lna_core.spice
.include $ROOT/spice/kowtrim_lna.spice
.include $ROOT/benches/pins.inc

* supplies and reference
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
save vdd#branch
alterparam pins_start=0

* supply current at every code, from a transient after the enable edge
set idd_list = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam itrim = $code
  reset
  tran 1n 1u 0 1n
  let idd = -vdd#branch
  let idd_avg = 0
  meas tran idd_avg avg idd from=900n to=1u
  set idd_list = ( $idd_list "$&idd_avg" )
  echo "code $code: $&idd_avg A"
end
setplot const
compose idd_code values $idd_list

* steps against the current at the reset code, and the largest bow from the line through codes 0 and 15
let reset_current = idd_code[8]
let steps = (idd_code[1,15] - idd_code[0,14])/reset_current*100
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let step_mean = (idd_code[15] - idd_code[0])/15
let line = idd_code[0] + step_mean*vector(16)
let bow = vecmax(abs(idd_code - line))/step_mean
let idd_code0 = idd_code[0]*1000
let idd_code8 = idd_code[8]*1000
let idd_code15 = idd_code[15]*1000
echo "idd_code0_ma = $&idd_code0"
echo "idd_code8_ma = $&idd_code8"
echo "idd_code15_ma = $&idd_code15"
echo "step_min_pct = $&step_min"
echo "step_max_pct = $&step_max"
echo "bow_lsb = $&bow"

* code that sets 13.3 mA, between the two codes around it
let target_code = -1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let below = idd_code[$code]
  let above = idd_code[$code + 1]
  if below <= 13.3e-3
    if above > 13.3e-3
      let target_code = $code + (13.3e-3 - below)/(above - below)
    end
  end
end
if idd_code[0] > 13.3e-3
  let target_code = 0
end
if idd_code[15] < 13.3e-3
  let target_code = 15
end
echo "target_code = $&target_code"

* M1 and M3 against their replicas, with the bias current at the reset code
* The ratios are of drain currents, which are 32 and 15 at equal density.
alterparam pins_start=1
foreach code 0 8 15
  alterparam itrim = $code
  reset
  op
  let i1 = @n.xdut.xcore.xstage1.xm1.nsg13_lv_nmos[ids]
  let i3 = @n.xdut.xcore.xstage2.xm3.nsg13_lv_nmos[ids]
  let replica1 = (i1/(32*@n.xdut.xcore.xbias.xmr1.nsg13_lv_nmos[ids]) - 1)*100
  let replica3 = (i3/(15*@n.xdut.xcore.xbias.xmr3.nsg13_lv_nmos[ids]) - 1)*100
  echo "m1_over_replica_code{$code}_pct = $&replica1"
  echo "m3_over_replica_code{$code}_pct = $&replica3"
  if $code = 8
    let bias = (-vdd#branch - i1 - i3)*1000
    let i1 = i1*1000
    let i3 = i3*1000
    echo "m1_ma = $&i1"
    echo "m3_ma = $&i3"
    echo "bias_ma = $&bias"
  end
end
.endc
.end
