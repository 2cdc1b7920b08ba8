kowtrim_lna datasheet
=====================

kowtrim_lna is a low-noise amplifier for 1.8 GHz, delivered as a hard macro for the receive front end of an IHP
SG13G2 transceiver at 1.2 V. An inductively degenerated cascode drives an LC tank, and a common-source stage drives
the 50 ohm output. Two 4-bit trim codes, set through pins, correct the spread of the process. CTRIM switches a
capacitor bank in series with the input transistor's gate and moves the input resonance. ITRIM sets a current DAC
in the bias mirror and moves the supply current.

The macro is the drawn core lna_core with three lumped inductors beside it. Lg is in series with the input, Ls
degenerates the input transistor, and Lload loads the tank. Every figure in this datasheet was simulated in ngspice
on the core extracted from its layout with its wiring capacitance, together with those inductors. None was measured
on silicon.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFIN
     - input
     - RF input for a 50 ohm source, which holds the pin at VSS for DC
   * - RFOUT
     - output
     - RF output into 50 ohm, AC coupled inside the macro
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - supply
     - ground of both stages, the bias and the decoupling
   * - LSGND
     - ground
     - return of Ls, bonded to the board's ground on its own wire of 0.5 nH
   * - IREF
     - input
     - bias reference, 50 uA into the pin
   * - EN
     - input
     - enable, active high, CMOS levels on VDD
   * - CTRIM[3:0]
     - input
     - input capacitor code, reset 1000, a higher code lowers the input resonance
   * - ITRIM[3:0]
     - input
     - bias current code, reset 1000, the bias current is IREF (12 + code) / 20

Supply and ground
-----------------

The macro is stable with VDD fed through 1 nH and 0.1 ohm from an ideal source and VSS returned through 0.5 nH and
0.1 ohm to an ideal ground. It needs no decoupling beyond its own, which is 20 pF in series with 10 ohm between VDD
and VSS. The resistor damps the loop of the supply wires and the capacitor, so you should not add an undamped
capacitor across VDD and VSS next to the macro without simulating the stability again.

Ls returns on its own pin LSGND, whose 0.5 nH bond wire completes the 1.0 nH of degeneration. Bond LSGND to the
board's ground on its own wire. If it shares the VSS wire, the current of the output stage flows in the input loop
and the wire's inductance adds to the degeneration, so both the stability and the input resonance change.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply voltage VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Reference current IREF
     - 50 uA into the pin
   * - EN and trim pins
     - CMOS levels on VDD
   * - Trim codes after reset
     - 1000 for CTRIM and for ITRIM

The trim pins are static. You may change them while the macro is enabled. Every simulation drove EN and the trim
pins from 1 kohm with edges of 100 ps.

Performance
-----------

The table gives every row of the specification at the five corners at which the macro is signed off. The figures
come from the full sign-off run of 24 December 2026 that ended at 09:32 UTC (`make signoff`, in
build/signoff/kowtrim_lna), with the trims at their reset codes 1000 except where the figure is taken after trim.
"Extracted core" means ngspice on the core extracted from its layout with its wiring capacitance, and "model" means
the behavioural model fitted to sweeps of that extracted core at the corner.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt_1v20_27c
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - ss_1v08_85c
     - slow
     - 1.08 V
     - 85 C
     - bcs
   * - ss_1v08_m40c
     - slow
     - 1.08 V
     - -40 C
     - wcs
   * - ff_1v32_m40c
     - fast
     - 1.32 V
     - -40 C
     - wcs
   * - ss_1v08_m40c_bcs
     - slow
     - 1.08 V
     - -40 C
     - bcs

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v08_85c
     - ss_1v08_m40c
     - ff_1v32_m40c
     - ss_1v08_m40c_bcs
     - Limit
     - Source
   * - S21 at 1.8 GHz
     - 16.09 dB
     - 13.85 dB
     - 15.94 dB
     - 17.26 dB
     - 12.44 dB
     - at least 10 dB
     - extracted core
   * - Transient gain, -30 dBm at 1.8 GHz
     - 16.06 dB
     - 13.81 dB
     - 15.90 dB
     - 17.23 dB
     - 12.41 dB
     - at least 10 dB
     - extracted core
   * - Noise figure at 1.8 GHz
     - 2.20 dB
     - 3.04 dB
     - 1.59 dB
     - 1.47 dB
     - 1.84 dB
     - at most 4.5 dB
     - extracted core
   * - S11 at 1.8 GHz, reset codes
     - -25.1 dB
     - -29.1 dB
     - -21.5 dB
     - -22.7 dB
     - -21.3 dB
     - at most -8 dB
     - extracted core
   * - S11 at 1.8 GHz, after trim
     - -25.1 dB
     - -30.1 dB
     - -23.1 dB
     - -22.4 dB
     - -21.9 dB
     - at most -8 dB
     - extracted core
   * - Input resonance after trim
     - -0.27%
     - -0.28%
     - +0.07%
     - -0.19%
     - +0.22%
     - within ±1%
     - extracted core
   * - Least fall of the resonance between adjacent CTRIM codes
     - 7.14 MHz
     - 7.57 MHz
     - 6.75 MHz
     - 6.80 MHz
     - 7.71 MHz
     - at least 2 MHz
     - extracted core
   * - Least K, nine codes
     - 240
     - 313
     - 333
     - 245
     - 657
     - above 1
     - extracted core
   * - Greatest abs(Delta), nine codes
     - 0.950
     - 0.957
     - 0.944
     - 0.945
     - 0.966
     - below 1
     - extracted core
   * - Least K, bond wires
     - 1.72
     - 2.60
     - 1.47
     - 1.24
     - 2.04
     - above 1
     - extracted core
   * - Greatest abs(Delta), bond wires
     - 0.951
     - 0.957
     - 0.945
     - 0.946
     - 0.967
     - below 1
     - extracted core
   * - S21, bond wires
     - 16.06 dB
     - 13.97 dB
     - 15.93 dB
     - 17.11 dB
     - 12.76 dB
     - at least 10 dB
     - extracted core
   * - Start-up from EN
     - 544 ns
     - 476 ns
     - 697 ns
     - 623 ns
     - 502 ns
     - at most 1000 ns
     - extracted core
   * - Supply current with EN low
     - 0.0228 uA
     - 0.0390 uA
     - 0.0001 uA
     - 0.0077 uA
     - 0.0001 uA
     - at most 1 uA
     - extracted core
   * - IIP3
     - -6.35 dBm
     - -6.22 dBm
     - -6.99 dBm
     - -5.96 dBm
     - -5.15 dBm
     - at least -10 dBm
     - model
   * - Model S21 against transistors
     - 0.15 dB
     - 0.13 dB
     - 0.16 dB
     - 0.16 dB
     - 0.13 dB
     - at most 0.5 dB
     - model
   * - Supply current after trim, 16 samples
     - -1.86% to +2.20%
     - -1.72% to +1.64%
     - -2.05% to +1.93%
     - -2.22% to +2.12%
     - not run
     - within ±5%
     - extracted core

Power at the typical corner is 15.99 mW with EN high, against at most 23 mW, from the power bench of the same run
on the extracted core. The specification sets power on the schematic. The sign-off runs every bench on the
extracted core, so the schematic's power was not run for this datasheet. The bias trim's 16 mismatch samples run at the first four
corners only, as the specification's row sets. The fifth corner holds the nominal trim, whose codes are below.

.. list-table:: Codes chosen by the trim at each corner, nominal sample
   :header-rows: 1

   * - Corner
     - ITRIM
     - CTRIM
     - Supply current after trim
   * - tt_1v20_27c
     - 8
     - 8
     - +0.08%
   * - ss_1v08_85c
     - 9
     - 9
     - -0.93%
   * - ss_1v08_m40c
     - 10
     - 7
     - +0.93%
   * - ff_1v32_m40c
     - 7
     - 7
     - +1.16%
   * - ss_1v08_m40c_bcs
     - 9
     - 9
     - -1.41%

The stretch goals are a noise figure of at most 3.5 dB at typical, met at 2.20 dB, and an IIP3 of at least -5 dBm,
missed at every corner (-5.15 dBm at best, at ss_1v08_m40c_bcs).

S12 at 1.8 GHz at the reset codes is -73.2 dB at tt_1v20_27c and -79.6 dB to -73.7 dB at the other corners with an
ideal supply, from the sparam bench. Through the bond wires of the supply network above, the sparam_package bench
gives -30.7 dB at tt_1v20_27c and -31.2 dB to -29.3 dB at the other corners, which is the figure to use for the
leakage from the output back to the antenna on a board.

Trim procedure
--------------

Each macro is trimmed once on the tester, bias first and then the input match, because the bias current moves the
gate's capacitance and with it the input resonance. You need the supply current with EN high and the two-port
S-parameters from RFIN to RFOUT in 50 ohm. The procedure runs as `python3 -m kowtrim.trim` from the project's root,
with numpy, scipy and scikit-rf installed.

1. Enable the macro with both codes at their reset value 1000, wait at least 1 us, and measure the current from
   the supply that feeds VDD and IREF. The target of 13.3 mA includes the 50 uA of IREF.
2. Run the bias step on that point. It prints the ITRIM code.

   ::

      python3 -m kowtrim.trim bias --idd 8=0.01290

3. Write that ITRIM code. If it is not 8, measure the supply current again and run the bias step on both points,
   in any order, which replaces the design's step by the chip's own. Write the code that it prints.

   ::

      python3 -m kowtrim.trim bias --idd 8=0.01290 --idd 10=0.01348

   The bias step on one point takes the supply current as proportional to 14.2 + code, the design's law at
   tt_1v20_27c. In the curves run of `make datasheet` that ended on 24 December 2026 at 09:43 UTC, a straight line
   through the supply current at the 16 codes is proportional to 13.7 + code at one end and to 14.9 + code at the
   other over the five corners, with steps of 4.4% to 4.6% of the reset current, and the one-point step picked the
   code nearest 13.3 mA at every corner. A part whose offset lies between 12 and 16 gets the right code from one point. Outside
   that range one point picks one code high, and mismatch moves a part's offset from its corner's, so measure the
   second point whenever the first code is not 8. Two points find the nearest code at any offset from 10 to 19.

4. At that ITRIM code, measure the S-parameters at CTRIM 8, and then at CTRIM 12 if the input resonance at CTRIM 8
   lies above 1.8 GHz, or at CTRIM 4 if it lies below. Cover at least five points within 4% of the resonance (the
   trim bench sweeps 1.4 to 2.3 GHz in 5 MHz steps). Write each sweep as a Touchstone 1 file, as the network
   analyser writes it.
5. Run the match step on the two files, each given with the CTRIM code at which it was measured. It prints the
   CTRIM code, which you write.

   ::

      python3 -m kowtrim.trim match --itrim 10 --s2p 8=c8.s2p --s2p 12=c12.s2p

6. If the match step prints `measure_ctrim = k` and exits with status 3 in place of a code, measure a third file at
   CTRIM k and run the match step on all three files.

A file may carry a comment line that names its codes, for example `! CTRIM 8 ITRIM 10`. The match step then
refuses it if the codes differ from its arguments, so that files measured before the bias step cannot be used by
mistake, and it refuses a file with two such lines. A file without the line is taken at the codes of the command
line, and the step says so for each such file on its error stream.

The match step fits a series RLC to the input impedance of each file near its resonance and separates the spread
of the bank's MIM units from the gate's capacitance through the codes. It counts the bank as twelve fixed units
plus one unit a code, and an off cell as a coupling of 0.045 units to LNA_IN and a shunt of 0.053 units at the
gate, values of the drawn unit cell, and it fits only the unit and the gate. It then picks the code whose predicted
resonance lies nearest 1.8 GHz. Two files cannot show whether a part's off cells load the gate more or less than
the drawn cell does, so the step also predicts with half and with one and a half times that shunt, and asks for a
third file when the code that it would pick moves.

.. list-table::
   :header-rows: 1

   * - Step
     - Prints
     - Meaning
   * - bias
     - itrim_code
     - ITRIM code to write, 0 to 15
   * - bias
     - idd_expected_ma
     - supply current expected at that code
   * - match
     - ctrim_code
     - CTRIM code to write, 0 to 15
   * - match
     - f_res_mhz
     - input resonance predicted at that code
   * - match
     - measure_ctrim
     - in place of ctrim_code, f_res_mhz and saturated, the CTRIM code of a third file to measure, with exit
       status 3
   * - both
     - saturated
     - 1 when the best code lies outside 0 to 15 and the code was clamped to the end of the range

A saturated code means that the part lies outside the range that the trim can correct, and you should reject it.
Both steps take `--target` (amperes) or `--frequency` (hertz) in place of 13.3 mA and 1.8 GHz. Either step exits
with a non-zero code and an error naming the file and line on a missing, garbled, truncated or one-port file, on
a code outside 0 to 15 or given twice, and on a supply current that does not rise with the code.

Shutdown
--------

With EN low the DAC is off and both bias lines are pulled to VSS. The macro sinks the 50 uA of IREF to VSS at about
20 mV, so you may leave the reference running while the macro is disabled. The current into VDD with EN low is
below 1 uA at every corner, and the project's row shutdown_current in the sign-off configuration holds it there.
That current does not include the 50 uA into IREF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current into VDD with EN low
   * - tt_1v20_27c
     - 22.8 nA
   * - ss_1v08_85c
     - 39.0 nA
   * - ss_1v08_m40c
     - 0.13 nA
   * - ff_1v32_m40c
     - 7.7 nA
   * - ss_1v08_m40c_bcs
     - 0.13 nA

These figures come from the shutdown bench in the sign-off run of 24 December 2026 that ended at 09:32 UTC. The
bench holds EN low from the start with the trims at their reset codes and averages the current into the VDD pin
from 900 ns to 1 us of a transient.

Views
-----

`make views` writes the macro's two-port S-parameters at every locked corner as Touchstone 1 files in build/views,
one at the reset codes and one at the codes that the sign-off's trim chose at that corner, for your own system
simulation. Each file names its corner, mode and codes in comment lines and carries the two-port noise parameters
(minimum noise figure, optimum source reflection and noise resistance normalized to 50 ohm) in its noise block from
1.6 to 2.0 GHz in 50 MHz steps. They come from a fit of ngspice noise runs of the extracted core at 13 source
impedances at each frequency, with the source's noise at 290 K, whose worst error at any point was below 1e-7 dB.
The figures below are the reset-code views at 1.8 GHz from the run of 24 December 2026 that ended at 09:36 UTC,
on the codes of the sign-off run above. Read back with scikit-rf, each view gives the sign-off's S21 and noise
figure into 50 ohm at its corner to the hundredth of a dB, and `make test` checks the typical view against the
sign-off in every CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Minimum noise figure
     - Optimum source reflection
     - Noise resistance
     - Noise figure from 50 ohm
   * - tt_1v20_27c
     - 1.91 dB
     - 0.334 at 0.5 degrees
     - 21.0 ohm
     - 2.20 dB
   * - ss_1v08_85c
     - 2.67 dB
     - 0.343 at 1.5 degrees
     - 31.9 ohm
     - 3.04 dB
   * - ss_1v08_m40c
     - 1.42 dB
     - 0.297 at -1.6 degrees
     - 13.4 ohm
     - 1.59 dB
   * - ff_1v32_m40c
     - 1.30 dB
     - 0.303 at -1.0 degrees
     - 12.4 ohm
     - 1.47 dB
   * - ss_1v08_m40c_bcs
     - 1.70 dB
     - 0.254 at 1.9 degrees
     - 14.5 ohm
     - 1.84 dB

The optimum source impedance is nearly real, 84 ohm to 102 ohm, so the 50 ohm source for which the input is matched
costs 0.14 dB to 0.37 dB against the minimum. The views hold the high-gain mode only.

Compression and isolation
-------------------------

The input 1 dB compression point comes from single-tone transients of the extracted core at 1.8 GHz at the reset
codes, one ngspice run a level (`make p1db`). The bench measures the gain over two windows of 16 periods after 72
periods of settling, refuses a gain that moves by more than 0.02 dB between them, and runs such a level once more
with 216 periods. It steps the available input power from -30 dBm in 5 dB steps until the gain has fallen by more
than 1 dB from its value at -50 dBm, then halves the interval four times. The run of 24 December 2026 that ended
at 09:56 UTC gave the first four corners. At ss_1v08_m40c_bcs the gain at -10 dBm had not settled after 72
periods in that run, so the corner was run again after the bench gained its longer second run, in a run that
ended at 10:17 UTC.

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal gain
     - Input P1dB
     - Output P1dB
   * - tt_1v20_27c
     - 16.06 dB
     - -15.9 dBm
     - -0.8 dBm
   * - ss_1v08_85c
     - 13.82 dB
     - -15.5 dBm
     - -2.7 dBm
   * - ss_1v08_m40c
     - 15.90 dB
     - -16.5 dBm
     - -1.6 dBm
   * - ff_1v32_m40c
     - 17.22 dB
     - -15.4 dBm
     - +0.8 dBm
   * - ss_1v08_m40c_bcs
     - 12.41 dB
     - -13.8 dBm
     - -2.4 dBm

The compression point lies 8.6 dB to 9.5 dB below the model's IIP3 at each corner, near the 9.6 dB of a purely
third-order nonlinearity, and a blocker budget can take -16.5 dBm at the input as the lowest P1dB over the corners. S12 is given under Performance.

Curves
------

The S-parameter and stability plots come from the Touchstone files of the full sign-off run of 24 December 2026
that ended at 09:32 UTC, in build/signoff/kowtrim_lna. The noise figure, input resonance and supply current plots
come from the curves run of `make datasheet` that ended on 24 December 2026 at 09:43 UTC, in build/datasheet. The curves run
gives the same noise figure at 1.8 GHz as the sign-off run at every corner. `make datasheet` repeats the curves run
at the five corners and draws every plot below from it and from the last sign-off run.

S-parameters
~~~~~~~~~~~~

.. figure:: plots/s21.png

   S21 at the reset codes at the five corners, from the sign-off run of 24 December 2026 in build/signoff/kowtrim_lna.

.. figure:: plots/s11.png

   S11 at the reset codes at the five corners, from the sign-off run of 24 December 2026 in build/signoff/kowtrim_lna.

.. figure:: plots/s22.png

   S22 at the reset codes at the five corners, from the sign-off run of 24 December 2026 in build/signoff/kowtrim_lna.

Noise figure
~~~~~~~~~~~~

.. figure:: plots/nf.png

   Noise figure at the reset codes from a 50 ohm source at 290 K into a noiseless 50 ohm load, from the curves run
   of 24 December 2026 in build/datasheet.

The noise figure is least near 1.66 GHz at every corner, a little below 1.8 GHz, and is highest at ss_1v08_85c,
where it is 3.04 dB at 1.8 GHz.

Stability
~~~~~~~~~

.. figure:: plots/stability.png

   Least Rollett K and greatest abs(Delta) over the nine codes with CTRIM and ITRIM each at 0, 8 and 15, from 50 ohm
   ports on ideal supplies, from the sign-off run of 24 December 2026 in build/signoff/kowtrim_lna.

.. figure:: plots/stability_package.png

   Least Rollett K and greatest abs(Delta) over the same nine codes with VDD and VSS through the bond wires named
   under Supply and ground, from the sign-off run of 24 December 2026 in build/signoff/kowtrim_lna.

The supply and ground wires bring the least K down from above 200 to between 1.24 and 2.60, at 1.48 to 1.74 GHz.
abs(Delta) is greatest at the lowest frequency, 0.1 GHz, where it stays below 0.97.

Input resonance against CTRIM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/resonance.png

   Frequency where the imaginary part of the input impedance crosses zero, at every CTRIM code with ITRIM at 8, from
   the curves run of 24 December 2026 in build/datasheet.

A higher code lowers the resonance at every step, from between 1914 and 1963 MHz at code 0 to between 1720 and
1743 MHz at code 15, so every corner has a code within 1% of 1.8 GHz. The steps shrink from 22 to 26 MHz at the
lowest code to 6.8 to 7.7 MHz at the highest, since each cell adds a smaller part of a larger bank, and the bank
bench's row holds the least step at 2 MHz or more at every corner.

Supply current against ITRIM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/supply.png

   Supply current with EN high, IREF's 50 uA included, at every ITRIM code with CTRIM at 8, averaged from 900 ns to
   1 us after the rising edge of EN, from the curves run of 24 December 2026 in build/datasheet.

The current rises in steps of about 0.6 mA a code, from between 7.7 and 9.1 mA at code 0 to between 16.2 and
18.3 mA at code 15, so every corner has a code within 5% of 13.3 mA.

Two tones
~~~~~~~~~

.. figure:: plots/two_tone.png

   Output power of one tone and of its third-order product against the input power of each tone, from the
   behavioural model at tt_1v20_27c, with the transistors' tones and products at -30 dBm a tone (left), and the
   transistors' output spectrum over one 200 ns beat (right), from the two-tone run of make two-tone that ended on
   24 December 2026 at 09:48 UTC, in build/two_tone.

Behavioural model
-----------------

A Python model of gain, noise figure and IIP3 (kowtrim/model.py) describes the macro as two stages, from the source
to TANK and from TANK to RFOUT. Each stage is a gain, a noise contribution and a third-order polynomial whose
coefficients come from single-tone sweeps of the extracted core at the corner. The cascade includes the mixing of
stage 1's second-order products in stage 2. The document Behavioural model gives the equations and the sweep.

The model's IIP3 is the figure that the specification judges. The two-tone run of `make two-tone` of 24 December
2026 that ended at 09:48 UTC put it within 0.12 dB of a two-tone transient of the transistors at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model IIP3
     - Two-tone IIP3 of the transistors
     - Model S21 against the transistors
   * - tt_1v20_27c
     - -6.35 dBm
     - -6.43 dBm
     - -0.15 dB
   * - ss_1v08_85c
     - -6.22 dBm
     - -6.25 dBm
     - -0.13 dB
   * - ss_1v08_m40c
     - -6.99 dBm
     - -7.09 dBm
     - -0.16 dB
   * - ff_1v32_m40c
     - -5.96 dBm
     - -6.08 dBm
     - -0.16 dB
   * - ss_1v08_m40c_bcs
     - -5.15 dBm
     - -5.06 dBm
     - -0.13 dB

The two-tone figure is the worse of the lower and upper products. Stage 2 sets the IIP3, so a receiver that follows
the macro with more gain should budget its own linearity against an IIP3 of -7 dBm at the slow cold corner.

Layout
------

.. figure:: layout.png

   The drawn core lna_core, 445.7 by 263.2 um in the run of make layout of 24 December 2026 within make signoff,
   drawn by the Magic Tcl scripts under layout/.

The core holds both stages, the capacitor bank as a common-centroid array of MIM units and unit cells with dummies
on its edge, the bias DAC with its interdigitated units and the supply decoupling. Lg, Ls and Lload are outside it.
The document Drawn core gives the placement and the matching.
