bias_dac DAC and mirror ratios against IREF
.include $ROOT/benches/pins.inc

* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* bias_dac alone, with its outputs open
xdut iref en it3 it2 it1 it0 vb1 vb3 vdd 0 bias_dac

.control
set num_threads=1

* Start every pin at its final level, so that an operating point that falls back to a transient one still sees EN high.
alterparam pins_start=1

* DAC current in the PMOS diode against Iunit (12 + code), with Iunit = IREF/20
foreach code 0 8 15
  alterparam itrim = $code
  reset
  op
  let idac = abs(@n.xdut.xmpd.nsg13_lv_pmos[ids])
  let ideal = 50e-6*(12 + $code)/20
  let ratio = (idac/ideal - 1)*100
  echo "dac_ratio_code{$code}_pct = $&ratio"

  * replica feeds against 3.8 and 8.2 times the DAC current
  let feed1 = (abs(@n.xdut.xmr1.nsg13_lv_nmos[ids])/(3.8*idac) - 1)*100
  let feed3 = (abs(@n.xdut.xmr3.nsg13_lv_nmos[ids])/(8.2*idac) - 1)*100
  echo "mirror1_code{$code}_pct = $&feed1"
  echo "mirror3_code{$code}_pct = $&feed3"

  * headroom of the DAC cascode
  let headroom = (v(xdut.pg) - v(xdut.sum))*1000
  echo "cascode_vds_code{$code}_mv = $&headroom"
end
.endc
.end
