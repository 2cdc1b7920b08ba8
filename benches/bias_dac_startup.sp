kowtrim_lna start-up from EN at the ends of the ITRIM range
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

* start up from EN at each code, measured as the function bench measures it at the reset code
foreach code 0 8 15
  alterparam itrim = $code
  reset
  tran 1n 1500n 0 1n
  let idd = -vdd#branch
  let idd_final = 0
  meas tran idd_final avg idd from=1300n to=1500n
  let deviation = abs(idd/idd_final - 1)
  let settled = 0
  meas tran settled when deviation=0.05 cross=last
  let startup = (settled - 10e-9)*1e9
  echo "startup_code{$code}_ns = $&startup"
end
.endc
.end
