Gain margin at the slow hot corner
==================================

With Rq at 39 ohm, S21 at ss_1v08_85c came to 10.6 dB against the limit of 10 dB. This and the next two figures
come from sparam bench runs outside CI with a current-mirror stand-in for bias_dac, whose netlist was not kept.

Cause
-----

The larger Ls that the input match needed (see the note on the bank's switches) lowers stage 1's effective
transconductance, and the slow hot corner lowers gm by a further 3 dB.

Fix
---

Rq was raised to 47 ohm (rsil, 4 by 25.5 um), which raises the gain to TANK by about 1.4 dB. The same stand-in then
gave 12.0 dB at ss_1v08_85c and 14.9 dB at typical. The cost is about 1.4 dB of the stage-2 input swing, which the
IIP3 model must still show.

With the transistor bias_dac in place of the stand-in, the signoff run made by .ci/run on a clean clone on 23 December 2026 gives S21 of 12.87 dB at
ss_1v08_85c and 15.11 dB at tt_1v20_27c.
