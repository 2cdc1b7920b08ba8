Capacitor bank range too wide
=============================

The first bank had C0 of ten 91 fF units and eight units at the reset code. It moved the resonance by 24% from
code 0 to code 15, so one LSB near code 0 moved it by about 2%, more than the ±1% that the trim must reach.

Cause
-----

The bank at its reset code was only three times the gate's capacitance, so the series combination followed the
bank closely.

Fix
---

C0 is now twelve units of 110 fF, so the bank is four times the gate at code 8. In the signoff run made by .ci/run on a clean clone on 23 December 2026,
with ITRIM at reset, code 0 puts the resonance 10.0% above its reset value at tt_1v20_27c and code 15 puts it 5.2%
below. The other three corners give +9.3% to +10.2% and -4.9% to -5.3%. These were read from the sparam bench's
Touchstone files with kowtrim.sparam.input_resonance.
