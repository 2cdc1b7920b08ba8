Supply current spans less than the DAC
======================================

The DAC current follows Iunit·(24 + code) to within 2% at every corner, but the supply current of M1, M3 and the bias together spans
-23.0% to +19.9% of its reset value at tt_1v20_27c, in steps of 2.83% to 2.89% rather than 3.1%. The other corners
give the same span within 0.3%. The steps stay even, so the curve is linear to within 0.07 LSB.

Cause
-----

Each replica is diode-connected, so its drain rises with the code while the drains of M1 and M3 are held at 0.5 V
and 0.85 V. The ratio of device current to replica current therefore falls as the density rises, by 3% for M1 and
5% for M3 from code 0 to code 15.

Fix
---

The cell is left as it is in this cut. The trim procedure must take the step as 2.86% of the reset current, or
measure it, and not assume 3.1%. Removing the shortfall would need replicas whose drains are held at the drain
voltages of M1 and M3 by a feedback loop.

These figures come from block benches of bias_dac driving M1 and M3, run outside CI while the cell was designed. Their decks were not kept, so the figures can't be reproduced from the repository. They were taken with the replica widths of
the first fix (2.765 um and 2.49 um), before the replicas were set in the whole amplifier.
