Narrow replicas spread the bias code
====================================

Superseded. The replicas of this note stay two whole fingers, but the diode-connected MR3 and the MR2 under MR1's
gate were replaced by replicas servoed to the drain voltages of M1 and M3 (note Held bias followed the supply). The
runs below are of the replaced block.

bias_dac sets the gates of M1 and M3 from replicas of them, fed by the DAC through a PMOS mirror. In the first cut
each replica was part of one finger, 2.63 um for MR1 and 2.42 um for MR3, at L = 0.13 um. Over 16 mismatch samples
the trim needed ITRIM codes 10 to 15 at ss_1v08_m40c and 3 to 8 at ff_1v32_m40c, and two samples ended on code 15
(Design review, finding R15).

Cause
-----

Two effects add up. The threshold mismatch of a narrow replica is large, 6.7 mV for 2.63 by 0.13 um in the kit's
mismatch model of 3.9 mV um, and it moves the bias current of a sample by several codes. The two corners also need
codes far apart without any mismatch. A diode-connected replica sits at its gate voltage, while M2 holds the drain
of M1 at VDD less its own gate-source voltage and Rd holds the drain of M3 above its gate. With the first-cut
schematic of bias_dac (commit 535c534) in place, the block deck bias_dac_step, run on 24 December 2026, needs code
12.0 at ss_1v08_m40c and 5.0 at ff_1v32_m40c to set 13.3 mA.

Fix
---

MR1 and MR3 are now two whole 5 um fingers each, at L = 0.13 um and at the current density of M1 and M3, so their
threshold spread falls to 3.4 mV. MR2, one 5 um finger of M2 with its gate on VDD, sits on MR1 as M2 sits on M1.
The replicas take 190 uA and 410 uA at code 8, and M1 and M3 carry 6.08 mA and 6.51 mA at tt_1v20_27c.

`signoff sim sweeps/bias_dac.toml bias_dac_step --corner NAME --samples 0 --schematic`, run at each corner on
24 December 2026, then needed codes 6.76 (ff_1v32_m40c) to 9.75 (ss_1v08_m40c) for 13.3 mA, and over 64 mismatch
samples the trim ended on codes 5 to 11 (note ITRIM range over 64 mismatch samples). M3 still ran up to 11% above
15 times its replica at ff_1v32_m40c, because its drain sat above its gate while MR3's drain was its gate. Holding
MR3's drain, which the code range did not need then, is what the servoed bias later did.
