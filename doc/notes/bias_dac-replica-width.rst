Replicas at the density of M1 and M3 set too much current
=========================================================

The first replicas ran at the drain current density of M1 and M3 (MR1 2.5 um at 46.9 uA, MR3 2.0 um at 93.8 uA).
At tt_1v20_27c and code 8 they set 6.97 mA in M1 and 9.03 mA in M3, against 6.0 mA and 7.0 mA.

Cause
-----

A finger narrower than M1's 5 um has a higher threshold, so at the same gate voltage a 2.5 um finger carries 12% to
15% less current a micron. M3 also draws about 7% more at its 0.85 V drain than the diode-connected replica does at
the same gate voltage.

Fix
---

The replica widths are set at typical, 2.765 um for MR1 and 2.49 um for MR3, which gives 6.03 mA and 6.99 mA. In a
separate run of a 2.5 um replica against M1 and M3 at their drain voltages, the replica current that sets 6.0 mA and
7.0 mA moved by -1.2% to +2.2% over the four corners. The cell's total current at code 8 stays within -5.2% to +2.1%
of typical. The figures above come from block benches of bias_dac alone, run outside CI while the cell was designed. Their decks were not kept, so the figures can't be reproduced from the repository.

In the whole amplifier the same widths gave 5.73 mA in M1 and 6.82 mA in M3 (an operating point of kowtrim_lna at
tt_1v20_27c, run outside CI). The supply current at the reset codes was 12.79 mA, 3.9% under its 13.3 mA target, in
the full signoff run made before the change on 23 December 2026, and the ITRIM search of that run reached code 15 at
ss_1v08_m40c. The replicas are now set in the whole amplifier instead, 2.63 um for MR1 and 2.42 um for MR3. The same
operating point with both codes at reset then gives 6.03 mA in M1, 7.00 mA in M3 and
13.27 mA from the supply. In the signoff run made by .ci/run on a clean clone on 23 December 2026, the worst bias error after trim is -1.55% (ss_1v08_m40c,
16 mismatch samples) and the power at typical is 15.9 mW.
