Stage gain lost in the harmonic sum
===================================

The first cut of the model bench took each stage's tone as the sum of the samples times exp(-j·w·t) over ten
periods, from a transient at 32 steps a period. At tt_1v20_27c, on the extracted core, stage 1's gain read
1.74 at an EMF of 2 mV and 2.43 at 20 mV, against about 2.76 at both, and it moved by 3 dB from one ten-period
window to the next. These figures come from the development runs of the stage 1 sweep on 24 December 2026, whose
decks were not kept.

Cause
-----

A step of 17.36 ps puts 320 samples in 5.5552 ns, where ten periods of 1.8 GHz last 5.5556 ns, so the window was
not a whole number of periods. TANK sits at 1.16 V, and a window short by a part in 10⁴ leaks that level into the
tone's bin at about 1 mV, as large as the tone at the smallest amplitude.

Fix
---

kowtrim.model.phasors fits the mean and the first five harmonics to the samples by least squares, which needs no
whole number of periods. The same runs then gave 2.7635 ± 0.0005 at every window from 10 ns on. The test
test_fit_ignores_the_supply_level checks the fit on such a window with a level of 1.16 V.
