Compression bench unsettled at the slow cold corner
===================================================

`signoff sim sweeps/p1db.toml p1db` at the five locked corners, in the run of 24 December 2026 that ended at
09:56 UTC, gave no figure at ss_1v08_m40c_bcs. The bench stopped at -10 dBm, where the gain moved by 0.022 dB
between its two windows of 16 periods after 72 periods of settling, against the 0.02 dB that it accepts.

Cause
-----

At that corner the gain had fallen only 0.76 dB at -15 dBm, so the search went on to -10 dBm, where the large tone
shifts the bias lines and TANK's mean, which settle through their filters more slowly than 72 periods of 1.8 GHz.

Fix
---

A level whose gain still moves is run once more with 216 periods of settling, and only then refused. The corner's
run that ended at 10:17 UTC settled at -10 dBm on the second run and gave an input P1dB of -13.8 dBm. The other
four corners never needed the second run.
