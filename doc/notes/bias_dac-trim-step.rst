Supply current steps less than the DAC
======================================

Superseded. The figures of this note are of the replica bias that the servoed bias replaced (note Held bias
followed the supply). The one-point law of 14.2 + code still holds, and the datasheet gives the current offsets.

The DAC sets I = Iunit (12 + code), with Iunit = IREF/20, so each code moves the DAC current by 5% of its value at
the reset code 8. Twelve fixed units replace the 24 of the first cut, whose step of 3.1% let the corners and the
mismatch spread run past code 15. The supply current of M1, M3 and the bias together moved by less than the DAC,
between 4.2% and 4.8% of its value at code 8 over the five corners, and stayed within 0.2 LSB of a straight line,
in `signoff sim sweeps/bias_dac.toml bias_dac_step --corner NAME --samples 0 --schematic`, run at each corner on
24 December 2026. The deck takes the supply current at each code from a transient 1 us after the enable edge, as
the trim bench does.

Cause
-----

The currents of M1 and M3 grew more slowly than those of their replicas. MR3 was diode-connected, so its drain rose
with the code while the drop across Rd pulled the drain of M3 down: M3 ran 16.3% above its replica at code 0 and
0.1% below it at code 15 at tt_1v20_27c. MR2's drain was the gate of MR1, only a little above its source, so it ran
near triode, and M1 returns through the series loss of Ls and the LSGND bond wire, which its replica does not see:
M1 ran 3.9% above its replica at code 0 and 2.2% below it at code 15. These ratios come from the same runs.

Fix
---

The trim does not rely on the DAC's step. From one point the Python trim procedure takes the supply current as
proportional to 14.2 + code, which is a step of 4.5% of the current at the reset code. The trim bench then measures
the code that this returns and runs the bias step again on both points, so that the step is the chip's own.
