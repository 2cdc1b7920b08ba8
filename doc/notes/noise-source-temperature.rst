Noise source not at 290 K
=========================

The noise bench first held the 50 ohm source at 290 K with an instance temperature, temp=16.85. A matched 6 dB pad
in the bench's form then read 6.12 dB in the pad test of that time in place of its loss of 6.02 dB.

Cause
-----

In ngspice 45 an instance temp= on a resistor is offset by TNOM, so the source made noise at about 317 K.

Fix
---

The source resistor is noiseless, and its 290 K noise is added in the figure, NF = 10 log10(1 + vn^2 / (4 k 290 Rs)),
where vn is the input-referred noise of the amplifier at the corner's temperature. The pad test, test_noise_figure_of_pad, now holds the
figure to its loss within 0.01 dB and passes in every CI run.
