ITRIM range over 64 mismatch samples
====================================

The bias trim sets ITRIM so that the supply current is 13.3 mA. The codes that it needs must stay clear of both ends
of the four-bit range, so that a part at the edge of the mismatch spread still trims to its target. ss_1v08_m40c
needs the most current from the DAC and ff_1v32_m40c the least, so these two corners set the ends of the range.

You run the check with `make trim64`, which runs the trim bench of sweeps/trim64.toml on the extracted core for
64 mismatch samples at each of the two corners, outside CI. Its rows bias_trimmed_64 and itrim_code_64 hold the
bias error after trim within ±5% and the code within 2 to 13, which leaves two codes to spare at each end. The run
on the core with the bank of unit cells, which ended on 24 December 2026 at 09:27 UTC after 33 minutes on 8 cores
beside a sign-off run, gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes reached
     - Samples on each code
     - Bias error after trim
   * - ss_1v08_m40c
     - 8 to 11
     - 1, 28, 30 and 5
     - -2.05% to +2.01%
   * - ff_1v32_m40c
     - 5 to 8
     - 1, 28, 30 and 5
     - -2.43% to +2.18%

Every sample ends between codes 5 and 11, which leaves five codes below and four above. No sample saturates the
bias step. The worst bias error after trim is -2.43%, in sample 46 at ff_1v32_m40c, against the ±5% of the
specification, and it is within the 4.0% to 4.7% step of one code. The run on the first bank, which ended at 04:18
UTC the same day, gave codes 9 to 11 and 6 to 8 and a worst error of -2.92%. With the unit cells Ls is 0.5 nH,
and the supply current at the reset codes rose from 13.29 mA to 13.33 mA at tt_1v20_27c, which shifts the codes
by a fraction of a step.

The same runs trim the input resonance to within -0.19% to +0.07% of 1.8 GHz at the nominal corners, and give S11
after trim of -22.4 dB or better.

An earlier run of 24 December 2026 at 02:00 UTC, with the first trim bench, which searched the codes in ngspice,
gave the same spread of codes (16, 35 and 13 samples on codes 9 to 11 at ss_1v08_m40c, 19, 35 and 10 on codes 6 to
8 at ff_1v32_m40c) and a worst error of -2.87%.

The bias step takes its currents from transients, so an operating point that falls back to a disabled chip, as the note
"Operating point falls back to a disabled chip" describes, does not move its code or its error.

An earlier run of the same configuration on the schematics alone, on 24 December 2026, before the core was drawn,
gave codes 8 to 11 at ss_1v08_m40c and 5 to 8 at ff_1v32_m40c, with a worst error of +2.38%. The schematics put the
resonance 13% to 15% high, since they hold none of the drawn core's wiring, so the configuration now runs on the
extracted core.
