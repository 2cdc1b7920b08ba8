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

C0 is now twelve units of 110 fF, so the bank is four times the gate at code 8. In the exploration runs with ideal
bias, code 0 put the resonance 11% high and code 15 put it 5.5% low, with steps of about 1% near the reset code.
