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
24 December 2026 that ended at 08:54 UTC, on the core with the bank of unit cells, gave the figures below. The
bank bench was not run at the crossings.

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
     - 15.28 dB
     - 15.25 dB
     - 1.58 dB
     - -21.8 dB
     - 1.52
     - 15.43 dB
     - 574 ns
   * - x_ff_1v08_85c
     - 16.04 dB
     - 15.99 dB
     - 2.81 dB
     - -29.6 dB
     - 2.09
     - 15.91 dB
     - 518 ns
   * - x_ff_1v32_m40c_bcs
     - 13.80 dB
     - 13.78 dB
     - 1.69 dB
     - -21.8 dB
     - 1.66
     - 14.02 dB
     - 451 ns
   * - x_ff_1v08_85c_bcs
     - 14.46 dB
     - 14.43 dB
     - 2.96 dB
     - -30.3 dB
     - 2.36
     - 14.51 dB
     - 441 ns
   * - x_ss_1v08_85c_wcs
     - 16.76 dB
     - 16.69 dB
     - 2.78 dB
     - -26.4 dB
     - 2.01
     - 16.49 dB
     - 652 ns

Every row of these benches is met at every crossing: least K over the nine codes is 173 or more and the greatest
abs(Delta) 0.967, and the supply current of every operating point is 12.4 mA or more. The sign-off configuration's
rows of the transient gain and the noise figure at the typical corner are run at every crossing here too, because
the run names its corners, and both are met there as well.

The least gain falls at x_ff_1v32_m40c_bcs, with rsil at its lowest, as at the fifth locked corner
ss_1v08_m40c_bcs, which stays the lower at 12.44 dB. The highest noise figure, 2.96 dB, falls at x_ff_1v08_85c_bcs,
below the 3.04 dB of ss_1v08_85c. The least K through the bond wires, 1.52 at x_ss_1v32_m40c, lies above the 1.24 of
ff_1v32_m40c.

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
     - 8.44, 13.39 and 17.61 mA
     - 4.46% to 4.69%
     - 7.8
     - 548 and 491 ns
   * - x_ff_1v08_85c
     - 8.61, 13.23 and 17.08 mA
     - 4.07% to 4.48%
     - 8.1
     - 500 and 461 ns
   * - x_ff_1v32_m40c_bcs
     - 9.22, 14.32 and 18.65 mA
     - 4.27% to 4.54%
     - 6.4
     - 441 and 394 ns
   * - x_ff_1v08_85c_bcs
     - 8.70, 13.40 and 17.33 mA
     - 4.12% to 4.48%
     - 7.8
     - 434 and 391 ns
   * - x_ss_1v08_85c_wcs
     - 7.87, 12.34 and 16.00 mA
     - 4.12% to 4.66%
     - 9.8
     - 618 and 567 ns

The code that sets 13.3 mA without mismatch lies between 6.4 and 9.8, inside the 2 to 13 that leaves two codes to
spare at each end, and the block starts within 618 ns. No block stopped working or missed a row at a crossing, so
no case was added as a row and none is listed in signoff/pending.
