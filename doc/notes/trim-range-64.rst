ITRIM range over 64 mismatch samples
====================================

The bias trim sets ITRIM so that the supply current is 13.3 mA. The codes that it needs must stay clear of both ends
of the four-bit range, so that a part at the edge of the mismatch spread still trims to its target. ss_1v08_m40c
needs the most current from the DAC and ff_1v32_m40c the least, so these two corners set the ends of the range.

You run the check with `signoff sim sweeps/trim64.toml trim`, which runs the trim bench on the schematics for 64
mismatch samples at each of the two corners. Its rows bias_trimmed_64 and itrim_code_64 hold the bias error after
trim within ±5% and the code within 2 to 13, which leaves two codes to spare at each end. The run on 24 December 2026
took 8.5 minutes on two cores and gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes reached
     - Samples on each code
     - Bias error after trim
   * - ss_1v08_m40c
     - 8 to 11
     - 2, 23, 27 and 12
     - -1.84% to +2.10%
   * - ff_1v32_m40c
     - 5 to 8
     - 1, 24, 28 and 11
     - -2.03% to +2.38%

Every sample ends between codes 5 and 11, which leaves five codes below and four above. No sample saturates the
search. The worst bias error after trim is +2.38%, in sample 43 at ff_1v32_m40c, against the ±5% of the
specification, and it is about half of the 4.2% to 4.8% step.

The bias search runs on transients, so an operating point that falls back to a disabled chip, as the note
"Operating point falls back to a disabled chip" describes, does not move its code or its error.

The same runs put the resonance after trim 13% to 15% above 1.8 GHz, with CTRIM at 15 in every sample. The
schematics no longer carry the estimated wire loads, which the drawn core replaced, so this configuration judges
only the bias. The row resonance_trimmed of the sign-off configuration judges the resonance on the drawn core.
