bias_dac DAC ratio and replica servo against IREF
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

* DAC current in its cascode against Iunit (12 + code), with Iunit = IREF/20
foreach code 0 8 15
  alterparam itrim = $code
  reset
  op
  let idac = abs(@n.xdut.xmcas.nsg13_lv_nmos[ids])
  let ideal = 50e-6*(12 + $code)/20
  let ratio = (idac/ideal - 1)*100
  echo "dac_ratio_code{$code}_pct = $&ratio"

  * replicas' currents against the DAC current
  let replica1 = abs(@n.xdut.xmr1.nsg13_lv_nmos[ids])/idac
  let replica3 = abs(@n.xdut.xmr3.nsg13_lv_nmos[ids])/idac
  echo "replica1_over_dac_code{$code} = $&replica1"
  echo "replica3_over_dac_code{$code} = $&replica3"

  * comparators' residual input, each replica's drop against the reference's
  let sense1 = (v(xdut.x1) - v(xdut.vrt))*1000
  let sense3 = (v(xdut.x3t) - v(xdut.vrt))*1000
  echo "sense1_code{$code}_mv = $&sense1"
  echo "sense3_code{$code}_mv = $&sense3"

  * headroom of the DAC cascode
  let headroom = (v(xdut.vrt) - v(xdut.sum))*1000
  echo "cascode_vds_code{$code}_mv = $&headroom"
end
.endc
.end
