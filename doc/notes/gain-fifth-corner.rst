Gain at the slow corner with low resistors
==========================================

At ss_1v08_m40c_bcs the first cut gave S21 of 11.2 dB on the schematic, and with the bond wires of the supply
network 10.6 dB, which leaves no margin for the drawn core's wiring. The figures come from `signoff sim` of the
sparam and sparam_package benches at that corner on 24 December 2026.

Cause
-----

Rq sets the tank's gain. It is rsil, whose resistance is lowest at its bcs corner and falls by about 20% from
27 C to -40 C, while the slow transistors bring no more transconductance in return.

Fix
---

Rq was raised from 47 ohm to 60 ohm (rsil, 4 by 33 um). In `signoff sim` runs of the same benches on the schematic
on 24 December 2026, with the estimated wire loads still in place, S21 at ss_1v08_m40c_bcs is 12.35 dB, and
12.48 dB through the bond wires, and 16.2 dB at tt_1v20_27c, with no change of current. K through the bond wires
stays above 2.3 at every corner in those runs. On the extracted core, the sign-off run of the README gives 12.44 dB
and 12.84 dB at ss_1v08_m40c_bcs. The higher tank gain drives M3 harder, which the model's IIP3 must still
show.
