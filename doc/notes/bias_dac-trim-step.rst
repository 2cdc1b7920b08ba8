Supply current steps less than the DAC
======================================

Superseded. The table and the ratios of this note are of the replica bias that the servoed bias replaced (note Held
bias followed the supply). The one-point law of 14.2 + code still holds, and the datasheet gives the current
offsets.

The DAC sets I = Iunit (12 + code), with Iunit = IREF/20, so each code moves the DAC current by 5% of its value at
the reset code 8. Twelve fixed units replace the 24 of the first cut, whose step of 3.1% let the corners and the
mismatch spread run past code 15. The supply current of M1, M3 and the bias together moves by less than the DAC,
between 4.2% and 4.8% of its value at code 8, and stays within 0.2 LSB of a straight line.

The table comes from `signoff sim sweeps/bias_dac.toml bias_dac_step --corner NAME --samples 0 --schematic`, run on
the schematics at each corner on 24 December 2026. The deck takes the supply current at each code from a transient 1 us after the
enable edge, as the trim bench does.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 8
     - Code 15
     - Steps
     - Bow
   * - tt_1v20_27c
     - 8.53 mA
     - 13.29 mA
     - 17.30 mA
     - 4.26% to 4.57%
     - 0.14 LSB
   * - ss_1v08_85c
     - 8.01 mA
     - 12.59 mA
     - 16.38 mA
     - 4.21% to 4.66%
     - 0.20 LSB
   * - ss_1v08_m40c
     - 7.73 mA
     - 12.32 mA
     - 16.16 mA
     - 4.37% to 4.77%
     - 0.17 LSB
   * - ff_1v32_m40c
     - 9.07 mA
     - 14.06 mA
     - 18.26 mA
     - 4.22% to 4.54%
     - 0.14 LSB
   * - ss_1v08_m40c_bcs
     - 7.84 mA
     - 12.52 mA
     - 16.45 mA
     - 4.42% to 4.76%
     - 0.15 LSB

Cause
-----

The currents of M1 and M3 grow more slowly than those of their replicas. MR3 is diode-connected, so its drain rises
with the code while the drop across Rd pulls the drain of M3 down. M3 runs 16.3% above its replica at code 0 and
0.1% below it at code 15 at tt_1v20_27c. MR2 holds the drain of MR1 near that of M1, but its own drain is the gate of
MR1, only a little above its source at tt_1v20_27c and ff_1v32_m40c, so it runs near triode there. M1 also returns
through the series loss of Ls and the LSGND bond wire, which its replica does not see. M1 runs 3.9% above its replica
at code 0 and 2.2% below it at code 15 at tt_1v20_27c. These ratios come from the same runs.

Fix
---

The trim does not rely on the DAC's step. From one point the Python trim procedure takes the supply current as
proportional to 14.2 + code, which is a step of 4.5% of the current at the reset code. The trim bench then measures
the code that this returns and runs the bias step again on both points, so that the step is the chip's own.
