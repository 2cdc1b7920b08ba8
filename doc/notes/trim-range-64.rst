ITRIM range over 64 mismatch samples
====================================

The bias trim sets ITRIM so that the supply current is 13.3 mA. The codes that it needs must stay clear of both ends
of the four-bit range, so that a part at the edge of the mismatch spread still trims to its target. ss_1v08_m40c
needed the most current from the DAC and ff_1v32_m40c the least under the replica bias, so these two corners set the
ends of the range, and the run keeps them.

You run the check with `make trim64`, which runs the trim bench of sweeps/trim64.toml on the extracted core for
64 mismatch samples at each of the two corners, outside CI. Its rows bias_trimmed_64 and itrim_code_64 hold the
bias error after trim within ±5% and the code within 2 to 13, which leaves two codes to spare at each end. The run
on the core with the servoed bias, which ended on 25 December 2026 at 01:40 UTC after 22 minutes on 8 cores beside
the views and datasheet runs, gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes reached
     - Samples on each code
     - Bias error after trim
   * - ss_1v08_m40c
     - 7 to 10
     - 2, 39, 19 and 4
     - -2.15% to +2.15%
   * - ff_1v32_m40c
     - 7 to 9
     - 13, 43 and 8
     - -2.25% to +2.41%

Every sample ends between codes 7 and 10, which leaves seven codes below and five above. The servoed bias holds the
two corners within a fraction of a code of each other, where the replica bias put them three codes apart. No sample
saturates the bias step. The worst bias error after trim is +2.41%, in sample 22 at ff_1v32_m40c, against the ±5% of
the specification, within half a step of one code. The run on the bank of unit cells with the replica bias, which
ended on 24 December 2026 at 09:27 UTC, gave codes 8 to 11 and 5 to 8 and a worst error of -2.43%.

The same runs trim the input resonance to within -0.28% to +0.42% of 1.8 GHz over the samples, and give S11 after
trim of -21.1 dB or better.

An earlier run of 24 December 2026 at 02:00 UTC, with the first trim bench, which searched the codes in ngspice,
gave the same spread of codes (16, 35 and 13 samples on codes 9 to 11 at ss_1v08_m40c, 19, 35 and 10 on codes 6 to
8 at ff_1v32_m40c) and a worst error of -2.87%.

The bias step takes its currents from transients, so an operating point that falls back to a disabled chip, as the note
"Operating point falls back to a disabled chip" describes, does not move its code or its error.

An earlier run of the same configuration on the schematics alone, on 24 December 2026, before the core was drawn,
gave codes 8 to 11 at ss_1v08_m40c and 5 to 8 at ff_1v32_m40c, with a worst error of +2.38%. The schematics put the
resonance 13% to 15% high, since they hold none of the drawn core's wiring, so the configuration now runs on the
extracted core.
