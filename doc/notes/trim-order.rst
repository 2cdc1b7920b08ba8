Resonance moved after the capacitor trim
========================================

The first trim bench chose the CTRIM code with ITRIM at its reset code, and then chose the ITRIM code. In `signoff sim` of the trim bench at ss_1v08_m40c
with 16 mismatch samples, run on 23 December 2026, the resonance after trim ended up to 1.10% above 1.8 GHz, against the ±1% of the
row resonance_trimmed.

Cause
-----

At that corner the bias search raises ITRIM from 8 to between 12 and 15. The larger drain current changes the gate's
capacitance at 1.8 GHz, so the resonance that the CTRIM search had centred moved up by up to 1%.

Fix
---

The bench now trims the bias first and searches the capacitor code at the trimmed bias. The same command
then gave a resonance error of -0.30% to +0.34%. The Python trim procedure keeps the same order. The trim bench runs
its bias step, applies the code, and only then measures the two files for the match step, and each file's comment
line names both codes, so that the match step refuses files measured at another ITRIM.
