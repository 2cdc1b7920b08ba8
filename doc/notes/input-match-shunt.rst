Input match moved by the bank's switches
========================================

The first cut took Lg + Ls = 17.7 nH from the hand equations. With the bank and its switches in place the input
resonated at 1.60 GHz with a real part of 36 ohm, and S11 at 1.8 GHz was -7.5 dB, in a sparam bench run outside CI with a stand-in for bias_dac.

Cause
-----

The switches sit on LNA_IN, and their source and drain junctions add about 0.19 pF from LNA_IN to VSS. With the
estimated wire load of LNA_IN this shunt forms an L-section with Lg, which lowers the real part seen at RFIN and
moves the resonance. An AC run of lna_stage1 alone, driven at its gate outside CI, showed 39.8 - j165 ohm, as expected, so the stage itself
was sized right.

Fix
---

Lg and Ls are set from the simulated input impedance of the whole amplifier, with the bank, its switches and the
estimated wire loads in place. With Lg = 12.8 nH and Ls = 1.1 nH, the signoff run made by .ci/run on a clean clone on 23 December 2026 gives the
resonance at 1800 MHz and S11 of -39.2 dB at tt_1v20_27c. The switch widths were halved to 48, 24, 12 and 6 um to keep the shunt small,
which costs about 0.01 of F - 1 through the MSB.
