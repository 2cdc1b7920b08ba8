Crossings of the ranges
=======================

The locked corners hold the process, supply and temperature together as the specification names them. The
crossings below take the ends of the ranges the other way round: slow and cold at high supply, fast and hot at low
supply, and the resistors and capacitors of the kit against the transistors, at bcs with fast transistors and at
wcs with slow ones. sweeps/crossing_corners.toml defines them, outside signoff/, so that CI does not run them.

`make crossings` runs the shortest bench of each block once at each crossing: function, sparam, sparam_package and
noise on the drawn core (sweeps/crossings.toml, which takes the rows of the sign-off configuration), for the two
stages, the bank and the decoupling. It also runs the bias_dac block decks bias_dac_step and bias_dac_startup on the
schematic (sweeps/bias_dac_crossings.toml). The trim bench, the longest, is not run at the crossings. The run of
25 December 2026 that ended at 00:39 UTC, on the core with the servoed bias, gave the figures below. The bank bench
was not run at the crossings. `make held-crossings` holds the code of a trim at 1.2 V and 27 C at the two
crossings where supply and temperature pull the bias furthest, in the section Held bias below.

Signal path, extracted core
---------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 at 1.8 GHz
     - Transient gain
     - Noise figure
     - S11, reset codes
     - Least K, bond wires
     - S21, bond wires
     - Start-up from EN
   * - x_ss_1v32_m40c
     - 15.21 dB
     - 15.18 dB
     - 1.58 dB
     - -21.9 dB
     - 1.53
     - 15.35 dB
     - 622 ns
   * - x_ff_1v08_85c
     - 16.04 dB
     - 15.99 dB
     - 2.82 dB
     - -28.8 dB
     - 2.06
     - 15.88 dB
     - 568 ns
   * - x_ff_1v32_m40c_bcs
     - 13.17 dB
     - 13.16 dB
     - 1.74 dB
     - -21.4 dB
     - 1.78
     - 13.46 dB
     - 524 ns
   * - x_ff_1v08_85c_bcs
     - 14.35 dB
     - 14.31 dB
     - 2.98 dB
     - -29.6 dB
     - 2.36
     - 14.39 dB
     - 521 ns
   * - x_ss_1v08_85c_wcs
     - 17.20 dB
     - 17.12 dB
     - 2.75 dB
     - -27.1 dB
     - 2.02
     - 16.80 dB
     - 680 ns

Every row of these benches is met at every crossing: least K over the nine codes is 173 or more and the greatest
abs(Delta) 0.966, and the supply current of every operating point is 13.1 mA or more. The sign-off configuration's
rows of the transient gain and the noise figure at the typical corner are run at every crossing here too, because
the run names its corners, and both are met there as well.

The least gain falls at x_ff_1v32_m40c_bcs, with rsil at its lowest, 0.37 dB above the fifth locked corner
ss_1v08_m40c_bcs. The highest noise figure, 2.98 dB, falls at x_ff_1v08_85c_bcs, below the 3.01 dB of ss_1v08_85c.
The least K through the bond wires, 1.53 at x_ss_1v32_m40c, lies above the 1.29 of ff_1v32_m40c.

Bias DAC, schematic
-------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Supply current at ITRIM 0, 8 and 15
     - Step between codes
     - ITRIM code for 13.3 mA
     - Start-up, ITRIM 0 and 15
   * - x_ss_1v32_m40c
     - 8.52, 13.35 and 17.53 mA
     - 4.47% to 4.55%
     - 7.9
     - 640 and 554 ns
   * - x_ff_1v08_85c
     - 8.52, 13.24 and 17.26 mA
     - 4.22% to 4.50%
     - 8.1
     - 570 and 516 ns
   * - x_ff_1v32_m40c_bcs
     - 8.59, 13.41 and 17.59 mA
     - 4.44% to 4.51%
     - 7.8
     - 547 and 465 ns
   * - x_ff_1v08_85c_bcs
     - 8.52, 13.24 and 17.28 mA
     - 4.32% to 4.50%
     - 8.1
     - 533 and 468 ns
   * - x_ss_1v08_85c_wcs
     - 8.43, 13.10 and 15.88 mA
     - 2.01% to 4.57%
     - 8.4
     - 680 and 604 ns

The code that sets 13.3 mA without mismatch lies between 7.8 and 8.4, inside the 2 to 13 that leaves two codes to
spare at each end, and the block starts within 680 ns. At x_ss_1v08_85c_wcs, where Rd and the replica's load are
highest and the supply lowest, the comparator of stage 2's bias loop runs short of headroom from code 8 upward, so
the steps shrink from 4.0% between codes 8 and 9 to 2.0% between codes 14 and 15, and code 15 gives 15.88 mA. The
code for 13.3 mA, 8.4, still lies where the steps are close to the design's.
No block stopped working or missed a row at a crossing, so no case was added as a row and none is listed in
signoff/pending.

Held bias
---------

`make held-crossings` runs the held bias bench (sweeps/held_crossings.toml) at fast, 1.32 V, 85 C and at fast,
1.08 V, -40 C, with typical resistors and capacitors and 16 mismatch samples. Each sample is trimmed at 1.2 V and
27 C and keeps its code. The run of 25 December 2026 that ended at 00:38 UTC gave -1.75% to +2.02% at the first
crossing and -2.32% to +1.92% at the second, against ±5%. On the replica bias that it replaced, the same bench gave
+3.24% to +7.48% and -6.83% to -2.35% there (note Held bias followed the supply).
