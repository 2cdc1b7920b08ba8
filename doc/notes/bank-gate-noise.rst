Noise of the trim drivers in the bank switches
==============================================

Once the trim pins were driven through 1 kohm, the noise figure at tt_1v20_27c rose from 2.09 dB to 2.88 dB and
at ss_1v08_85c to 3.68 dB. With the CTRIM sources at 1 ohm it fell back to 2.09 dB, so the whole rise came from
the CTRIM drivers. These figures come from `signoff sim` of the noise bench on the schematic on 24 December 2026.

Cause
-----

Each bank switch has its gate on a CTRIM pin. The driver's thermal noise reaches the switch's drain and source
through its gate capacitance, which sits on LNA_IN and the bank's inner nodes ahead of M1.

Fix
---

Each switch gate is fed through its own 100 kohm rhigh (RG0 to RG3). The gate then sees the driver's noise through
a pole near 30 MHz, and the noise figure at tt_1v20_27c is 2.10 dB with the 1 kohm drivers in place, in the same
kind of `signoff sim` run of the noise bench on the schematic on 24 December 2026. The trims are static, so the 5 ns
gate time constant costs nothing. On the extracted core, the sign-off run of the README gives 2.21 dB.
