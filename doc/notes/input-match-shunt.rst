Input match moved by the bank's switches
========================================

The first cut took Lg + Ls = 17.7 nH from the hand equations. With the bank and its switches in place the input
resonated at 1.60 GHz with a real part of 36 ohm, and S11 at 1.8 GHz was -7.5 dB.

Cause
-----

The switches sit on LNA_IN, and their source and drain junctions add about 0.19 pF from LNA_IN to VSS. With the
estimated wire load of LNA_IN this shunt forms an L-section with Lg, which lowers the real part seen at RFIN and
moves the resonance. An AC run that drove the gate alone showed 39.8 - j165 ohm, as expected, so the stage itself
was sized right.

Fix
---

Lg and Ls are set from the simulated input impedance of the whole amplifier, with the bank, its switches and the
estimated wire loads in place. The sparam bench at tt_1v20_27c gave the resonance at 1799 MHz and S11 of -35 dB
with Lg = 12.8 nH and Ls = 1.1 nH. The switch widths were halved to 48, 24, 12 and 6 um to keep the shunt small,
which costs about 0.01 of F - 1 through the MSB.
