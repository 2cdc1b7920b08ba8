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
24 December 2026 at 01:58 UTC, on the core drawn by the layout scripts of that day, gave the figures below.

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
     - 15.23 dB
     - 15.20 dB
     - 1.59 dB
     - -47.2 dB
     - 1.75
     - 15.49 dB
     - 579 ns
   * - x_ff_1v08_85c
     - 16.05 dB
     - 16.00 dB
     - 2.83 dB
     - -26.6 dB
     - 2.30
     - 16.04 dB
     - 518 ns
   * - x_ff_1v32_m40c_bcs
     - 13.74 dB
     - 13.73 dB
     - 1.69 dB
     - -30.5 dB
     - 1.91
     - 14.07 dB
     - 452 ns
   * - x_ff_1v08_85c_bcs
     - 14.48 dB
     - 14.45 dB
     - 2.96 dB
     - -28.7 dB
     - 2.54
     - 14.63 dB
     - 439 ns
   * - x_ss_1v08_85c_wcs
     - 16.78 dB
     - 16.70 dB
     - 2.79 dB
     - -24.4 dB
     - 2.27
     - 16.62 dB
     - 656 ns

Every row of these benches is met at every crossing: least K over the nine codes is 177 or more and the greatest
abs(Delta) 0.968, and the supply current of every operating point is 12.3 mA or more. The sign-off configuration's
rows of the transient gain and the noise figure at the typical corner are run at every crossing here too, because
the run names its corners, and both are met there as well.

The least gain falls at x_ff_1v32_m40c_bcs, with rsil at its lowest, as at the fifth locked corner
ss_1v08_m40c_bcs, which stays the lower at 12.44 dB. The highest noise figure, 2.96 dB, falls at x_ff_1v08_85c_bcs, below the 3.04 dB of ss_1v08_85c.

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
     - 8.43, 13.37 and 17.57 mA
     - 4.45% to 4.69%
     - 7.9
     - 562 and 503 ns
   * - x_ff_1v08_85c
     - 8.59, 13.19 and 17.02 mA
     - 4.05% to 4.47%
     - 8.2
     - 507 and 468 ns
   * - x_ff_1v32_m40c_bcs
     - 9.21, 14.30 and 18.61 mA
     - 4.26% to 4.54%
     - 6.4
     - 449 and 401 ns
   * - x_ff_1v08_85c_bcs
     - 8.69, 13.36 and 17.28 mA
     - 4.11% to 4.48%
     - 7.9
     - 438 and 395 ns
   * - x_ss_1v08_85c_wcs
     - 7.85, 12.30 and 15.94 mA
     - 4.11% to 4.65%
     - 9.9
     - 630 and 578 ns

The code that sets 13.3 mA without mismatch lies between 6.4 and 9.9, inside the 2 to 13 that leaves two codes to
spare at each end, and the block starts within 630 ns. No block stopped working or missed a row at a crossing, so
no case was added as a row and none is listed in signoff/pending.
