Behavioural model
=================

The behavioural model describes kowtrim_lna as two stages in cascade and gives its S21, noise figure and IIP3 at
each corner. Stage 1 runs from the source's EMF to TANK, with Lg, the capacitor bank, M1, M2 and the tank inside it
and stage 2 loading it. Stage 2 runs from TANK to RFOUT into 50 ohm. Each stage is a gain, a noise contribution and
a third-order polynomial. The model bench (benches/model_bench.py, with the equations in kowtrim/model.py) takes
every coefficient from simulations of the extracted core at the corner being judged, and the sign-off holds the
rows iip3, iip3_stretch and model_s21 on its figures.

Equations
---------

Each stage is taken as y = a1·x + a2·x² + a3·x³, with phasor coefficients at 1.8 GHz. A single tone of amplitude A
gives an output tone Y1 = A·a1 + 3/4·a3·A³, a second harmonic Y2 = 1/2·a2·A², and a shift of the output's mean
Y0 = 1/2·a2,dc·A². With a second stage b1, b2, b3 behind the first, the whole amplifier has c1 = a1·b1 and

    c3 = b1·a3 + a1³·b3 + 2/3·a1·a2·b2 + 4/3·a1·a2,dc·b2

For a memoryless first stage a2,dc equals a2, and the last two terms add up to the cross term 2·a1·a2·b2 of the
design review's finding R22. In phasor form a1³ is written a1·abs(a1)², and the term of the harmonic path takes the
conjugate of a1. Two tones of EMF amplitude A each give third-order products of 3/4·c3·A³, which meet the tones at
A² = 4/3·abs(c1/c3). IIP3 is the available power of one tone there, A²/(8·50 ohm).

S21 is 20·log10(2·abs(c1)), since c1 is referred to the EMF and the matched input sees half of it. The noise
figure follows Friis' formula with the second stage's noise referred to TANK as a voltage:
F = F1 + vn2²/(abs(a1)²·4kT0·50 ohm), where F1 is the noise factor at TANK and T0 is 290 K.

Bench
-----

The bench runs three ngspice decks on the same circuit as the other benches (the extracted core, the lumped
inductors, Ls's return wire and the 50 ohm ports).

- Stage 1 is driven from the 50 ohm source at 20, 63, 113 and 200 mV of EMF (-30 to -10 dBm available), and TANK
  is recorded. A .noise run at TANK gives F1.
- Stage 2 is driven at TANK through 100 pF from a 1 ohm source at 20, 100, 180 and 260 mV, which holds TANK
  against the tank and stage 1 at the tone and its harmonics, and RFOUT is recorded. A .noise run gives the noise at
  RFOUT, which is referred to TANK through the stage's AC gain.
- An AC run of the whole amplifier gives its S21 on transistors, against which the model's S21 is compared.

Each transient runs 30 ns at 32 steps a period, and the fit uses the last ten periods. The mean and five harmonics
are fitted by least squares, so that the 1.16 V level of TANK does not leak into the small tones (see the note Stage gain
lost in the harmonic sum). The tone's gain is fitted against A² with a fifth-order term, which is then dropped,
so that the largest amplitude does not bias a3. In the sign-off run of 24 December 2026 that ended at 04:36 UTC,
on the first bank, one corner took a median of 143 s on one core.

Agreement with the transistors
------------------------------

`make two-tone` runs the model bench beside a two-tone transient of the transistors (benches/two_tone.sp): tones
of -30 dBm each at 1.8 and 1.805 GHz, 60 ns to settle and then one 200 ns beat, whose spectrum falls on exact 5 MHz
bins. IIP3 is the input power plus half the distance from each tone to its neighbouring third-order product, and the
worse side is kept. The run of 25 December 2026 that ended at 01:02 UTC, on the core with the servoed bias, gave
the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model IIP3
     - Two-tone IIP3, lower and upper side
     - Model S21
     - S21 on transistors
     - Model noise figure
   * - tt_1v20_27c
     - -6.36 dBm
     - -6.42 and -6.03 dBm
     - 15.93 dB
     - 16.07 dB
     - 2.21 dB
   * - ss_1v08_85c
     - -6.45 dBm
     - -6.42 and -6.08 dBm
     - 14.04 dB
     - 14.18 dB
     - 3.02 dB
   * - ss_1v08_m40c
     - -7.29 dBm
     - -7.39 and -7.21 dBm
     - 16.26 dB
     - 16.42 dB
     - 1.57 dB
   * - ff_1v32_m40c
     - -5.62 dBm
     - -5.77 and -5.21 dBm
     - 16.65 dB
     - 16.80 dB
     - 1.51 dB
   * - ss_1v08_m40c_bcs
     - -5.28 dBm
     - -5.17 and -4.66 dBm
     - 12.67 dB
     - 12.80 dB
     - 1.82 dB

The model's IIP3 lies within 0.15 dB of the worse side of the two-tone test at every corner, and its S21 lies 0.13
to 0.16 dB below the transistors'. The model's noise figure equals the noise bench's of the sign-off run of
25 December 2026 that ended at 00:28 UTC within 0.02 dB at every corner.

Cross term
----------

The bench also prints the IIP3 with a memoryless cross term (a2,dc taken equal to a2) and with none. In the same run
the memoryless form read -6.22 to -7.99 dBm, 0.33 to 1.05 dB below the two-tone test, and the form without the
cross term read -3.82 to -6.49 dBm, 0.61 to 1.95 dB above it, as finding R22 expected. The memoryless form counts
the difference products of stage 1 at their full weight, but Lload holds TANK near its DC level at 5 MHz, and the
fit measures the shift of TANK's mean as only about a third of the second harmonic (a2,dc of -0.86 against abs(a2)
of 2.80 at tt_1v20_27c). Taking that measured shift for the difference path brings the model to the two-tone test.

Limits
------

Every corner meets the specification's IIP3 of at least -10 dBm. The stretch goal of -5 dBm is missed at every
corner, by 0.28 dB at ss_1v08_m40c_bcs and by 2.29 dB at ss_1v08_m40c. Stage 2 sets the IIP3: referred to the
input, its own IIP3 is -2.3 to -5.5 dBm, against +0.1 to +3.0 dBm for stage 1. Raising it would take less gain to
TANK or more current in M3.
