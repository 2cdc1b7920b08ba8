kowtrim_lna datasheet
=====================

kowtrim_lna is a low-noise amplifier for 1.8 GHz, delivered as a hard macro for the receive front end of an IHP
SG13G2 transceiver at 1.2 V. An inductively degenerated cascode drives an LC tank, and a common-source stage drives
the 50 ohm output. Two 4-bit trim codes, set through pins, correct the spread of the process. CTRIM switches a
capacitor bank in series with the input transistor's gate and moves the input resonance. ITRIM sets a current DAC
in the bias mirror and moves the supply current. The bias holds the replicas of the two stages' transistors at
those transistors' own drain voltages, so a code written once on the tester keeps the supply current within the
specification's ±5% over the whole supply and temperature range.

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
and VSS. This network keeps the macro stable and holds its gain, but not its input match. The return current of
the output stage on the two wires lowers the real part of the input impedance, and the sparam_package bench of the
sign-off run gives S11 at the reset codes of -7.6 dB at ss_1v08_m40c and -7.3 dB at ff_1v32_m40c through it, above
the -8 dB limit. A CTRIM code moves only the reactance, so the trim cannot restore the match there. The resistor damps the loop of the supply wires and the capacitor, so you should not add an undamped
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
come from the full sign-off run of 25 December 2026 that ended at 00:28 UTC (`make signoff`, in
build/signoff/kowtrim_lna), with the trims at their reset codes 1000 except where the figure is taken after trim.
The row of the supply current with the tester's code held comes from `signoff sim signoff/kowtrim_lna.toml
bias_held` at the five corners with 16 mismatch samples, which ended at 00:33 UTC (build/held_after), because that
sign-off run drew the row's samples at tt_1v20_27c only. The S11 and noise-figure rows are simulated with an ideal
supply and ground.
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
     - 16.07 dB
     - 14.18 dB
     - 16.42 dB
     - 16.80 dB
     - 12.80 dB
     - at least 10 dB
     - extracted core
   * - Transient gain, -30 dBm at 1.8 GHz
     - 16.03 dB
     - 14.14 dB
     - 16.37 dB
     - 16.78 dB
     - 12.77 dB
     - at least 10 dB
     - extracted core
   * - Noise figure at 1.8 GHz
     - 2.20 dB
     - 3.01 dB
     - 1.56 dB
     - 1.50 dB
     - 1.80 dB
     - at most 4.5 dB
     - extracted core
   * - S11 at 1.8 GHz, reset codes
     - -25.1 dB
     - -29.7 dB
     - -22.2 dB
     - -21.9 dB
     - -21.6 dB
     - at most -8 dB
     - extracted core
   * - S11 at 1.8 GHz, after trim
     - -25.1 dB
     - -29.7 dB
     - -22.5 dB
     - -22.3 dB
     - -21.9 dB
     - at most -8 dB
     - extracted core
   * - Input resonance after trim
     - -0.27%
     - +0.31%
     - -0.10%
     - -0.20%
     - +0.21%
     - within ±1%
     - extracted core
   * - Least fall of the resonance between adjacent CTRIM codes
     - 7.15 MHz
     - 7.59 MHz
     - 6.77 MHz
     - 6.78 MHz
     - 7.72 MHz
     - at least 2 MHz
     - extracted core
   * - Least K, nine codes
     - 239
     - 306
     - 319
     - 254
     - 631
     - above 1
     - extracted core
   * - Greatest abs(Delta), nine codes
     - 0.950
     - 0.957
     - 0.945
     - 0.945
     - 0.967
     - below 1
     - extracted core
   * - Least K, bond wires
     - 1.71
     - 2.52
     - 1.38
     - 1.29
     - 1.95
     - above 1
     - extracted core
   * - Greatest abs(Delta), bond wires
     - 0.951
     - 0.958
     - 0.946
     - 0.946
     - 0.967
     - below 1
     - extracted core
   * - S21, bond wires
     - 16.01 dB
     - 14.24 dB
     - 16.30 dB
     - 16.70 dB
     - 13.06 dB
     - at least 10 dB
     - extracted core
   * - Start-up from EN
     - 597 ns
     - 579 ns
     - 691 ns
     - 623 ns
     - 591 ns
     - at most 1000 ns
     - extracted core
   * - Supply current with EN low
     - 0.0236 uA
     - 0.0362 uA
     - 0.0001 uA
     - 0.0060 uA
     - 0.0001 uA
     - at most 1 uA
     - extracted core
   * - IIP3
     - -6.36 dBm
     - -6.45 dBm
     - -7.29 dBm
     - -5.62 dBm
     - -5.28 dBm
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
   * - Supply current after a trim at the corner's own supply and temperature, 16 samples
     - -2.18% to +2.03%
     - -2.09% to +1.97%
     - -1.62% to +2.15%
     - -2.16% to +1.13%
     - not run
     - within ±5%
     - extracted core
   * - Supply current with the code of a trim at 1.2 V and 27 C held, 16 samples
     - -1.98% to +2.23%
     - -2.98% to +1.62%
     - -3.15% to +1.48%
     - -1.31% to +2.92%
     - -2.98% to +1.26%
     - within ±5%
     - extracted core
   * - Least phase margin of the bias loops of stage 1 and stage 2, ITRIM 0, 8 and 15
     - 94.9°, 105.0°
     - 106.1°, 107.2°
     - 92.6°, 104.8°
     - 88.4°, 97.5°
     - 103.0°, 108.7°
     - at least 45°
     - extracted core

Power at the typical corner is 16.00 mW with EN high, against at most 23 mW, from the power bench of the same run
on the extracted core. The specification sets power on the schematic. The sign-off runs every bench on the
extracted core, so the schematic's power was not run for this datasheet. The specification's row of the supply current after trim trims each sample again at its
corner's own supply and temperature, as no tester can, and runs its 16 mismatch samples at the first four corners
only, as the row sets. The row below it is the one that a part trimmed once on the tester meets: the code comes
from the trim procedure at 1.2 V and 27 C on the same chip and is held at the corner. The bias loops are opened at
their replicas' gates by the bias_loop bench.

.. list-table:: Codes chosen by the trim at each corner, nominal sample
   :header-rows: 1

   * - Corner
     - ITRIM and CTRIM from a trim at the corner's own supply and temperature
     - Supply current after that trim
     - ITRIM from a trim at 1.2 V and 27 C
     - Supply current at the corner with that code held
   * - tt_1v20_27c
     - 8, 8
     - +0.05%
     - 8
     - +0.25%
   * - ss_1v08_85c
     - 8, 8
     - -0.90%
     - 8
     - -0.77%
   * - ss_1v08_m40c
     - 8, 7
     - -1.38%
     - 8
     - -0.76%
   * - ff_1v32_m40c
     - 8, 7
     - +0.77%
     - 8
     - +1.10%
   * - ss_1v08_m40c_bcs
     - 8, 9
     - -1.15%
     - 8
     - -1.02%

The first two columns come from the trim bench of the sign-off run, the last two from the held bias run above.

The stretch goals are a noise figure of at most 3.5 dB at typical, met at 2.20 dB, and an IIP3 of at least -5 dBm,
missed at every corner (-5.28 dBm at best, at ss_1v08_m40c_bcs).

S12 at 1.8 GHz at the reset codes is -73.2 dB at tt_1v20_27c and -79.6 dB to -73.7 dB at the other corners with an
ideal supply, from the sparam bench. Through the bond wires of the supply network above, the sparam_package bench
gives -30.7 dB at tt_1v20_27c and -31.1 dB to -29.2 dB at the other corners, which is the figure to use for the
leakage from the output back to the antenna on a board.

Trim procedure
--------------

Each macro is trimmed once on the tester at 1.2 V and 27 C, bias first and then the input match, because the bias current moves the
gate's capacitance and with it the input resonance. You need the supply current with EN high and the two-port
S-parameters from RFIN to RFOUT in 50 ohm. The procedure runs as `python3 -m kowtrim.trim` from the project's root,
with numpy, scipy and scikit-rf installed.

1. Hold VDD at 1.2 V and the part at 27 C. Enable the macro with both codes at their reset value 1000, wait at
   least 1 us, and measure the current from the supply that feeds VDD and IREF. The target of 13.3 mA includes the 50 uA of IREF.
2. Run the bias step on that point. It prints the ITRIM code.

   ::

      python3 -m kowtrim.trim bias --idd 8=0.01290

3. Write that ITRIM code. If it is not 8, measure the supply current again and run the bias step on both points,
   in any order, which replaces the design's step by the chip's own. Write the code that it prints.

   ::

      python3 -m kowtrim.trim bias --idd 8=0.01290 --idd 10=0.01348

   The bias step on one point takes the supply current as proportional to 14.2 + code, the design's law at
   tt_1v20_27c. In the curves run of `make datasheet` that ended on 25 December 2026 at 01:51 UTC, a straight line
   through the supply current at the 16 codes is proportional to 14.1 + code at one end and to 14.7 + code at the
   other over the five corners, with steps of 4.4% to 4.6% of the reset current around the reset code, and the
   one-point step picked the code nearest 13.3 mA at every corner. A part whose offset lies between 12 and 16 gets the right code from one point. Outside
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
     - 23.6 nA
   * - ss_1v08_85c
     - 36.2 nA
   * - ss_1v08_m40c
     - 0.06 nA
   * - ff_1v32_m40c
     - 6.0 nA
   * - ss_1v08_m40c_bcs
     - 0.06 nA

These figures come from the shutdown bench in the sign-off run of 25 December 2026 that ended at 00:28 UTC. The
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
The figures below are the reset-code views at 1.8 GHz from the run of 25 December 2026 that ended at 01:20 UTC,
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
     - 1.92 dB
     - 0.334 at 0.5 degrees
     - 21.0 ohm
     - 2.20 dB
   * - ss_1v08_85c
     - 2.62 dB
     - 0.348 at 1.5 degrees
     - 31.7 ohm
     - 3.01 dB
   * - ss_1v08_m40c
     - 1.38 dB
     - 0.305 at -1.4 degrees
     - 13.3 ohm
     - 1.56 dB
   * - ff_1v32_m40c
     - 1.34 dB
     - 0.293 at -1.2 degrees
     - 12.5 ohm
     - 1.50 dB
   * - ss_1v08_m40c_bcs
     - 1.66 dB
     - 0.262 at 2.0 degrees
     - 14.4 ohm
     - 1.80 dB

The optimum source impedance is nearly real, 86 ohm to 103 ohm, so the 50 ohm source for which the input is matched
costs 0.15 dB to 0.39 dB against the minimum. The views hold the high-gain mode only.

Compression and isolation
-------------------------

The input 1 dB compression point comes from single-tone transients of the extracted core at 1.8 GHz at the reset
codes, one ngspice run a level (`make p1db`). The bench measures the gain over two windows of 16 periods after 72
periods of settling, refuses a gain that moves by more than 0.02 dB between them, and runs such a level once more
with 216 periods. It steps the available input power from -30 dBm in 5 dB steps until the gain has fallen by more
than 1 dB from its value at -50 dBm, then halves the interval four times. The figures come from the run of
25 December 2026 that ended at 01:18 UTC.

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal gain
     - Input P1dB
     - Output P1dB
   * - tt_1v20_27c
     - 16.04 dB
     - -15.8 dBm
     - -0.8 dBm
   * - ss_1v08_85c
     - 14.15 dB
     - -15.9 dBm
     - -2.8 dBm
   * - ss_1v08_m40c
     - 16.38 dB
     - -17.0 dBm
     - -1.6 dBm
   * - ff_1v32_m40c
     - 16.77 dB
     - -14.9 dBm
     - +0.9 dBm
   * - ss_1v08_m40c_bcs
     - 12.77 dB
     - -14.1 dBm
     - -2.3 dBm

The compression point lies 8.8 dB to 9.7 dB below the model's IIP3 at each corner, near the 9.6 dB of a purely
third-order nonlinearity, and a blocker budget can take -17.0 dBm at the input as the lowest P1dB over the corners. S12 is given under Performance.

Curves
------

The S-parameter and stability plots come from the Touchstone files of the full sign-off run of 25 December 2026
that ended at 00:28 UTC, in build/signoff/kowtrim_lna. The noise figure, input resonance and supply current plots
come from the curves run of `make datasheet` that ended on 25 December 2026 at 01:51 UTC, in build/datasheet. The curves run
gives the same noise figure at 1.8 GHz as the sign-off run at every corner. `make datasheet` repeats the curves run
at the five corners and draws every plot below from it and from the last sign-off run.

S-parameters
~~~~~~~~~~~~

.. figure:: plots/s21.png

   S21 at the reset codes at the five corners, from the sign-off run of 25 December 2026 in build/signoff/kowtrim_lna.

.. figure:: plots/s11.png

   S11 at the reset codes at the five corners, from the sign-off run of 25 December 2026 in build/signoff/kowtrim_lna.

.. figure:: plots/s22.png

   S22 at the reset codes at the five corners, from the sign-off run of 25 December 2026 in build/signoff/kowtrim_lna.

Noise figure
~~~~~~~~~~~~

.. figure:: plots/nf.png

   Noise figure at the reset codes from a 50 ohm source at 290 K into a noiseless 50 ohm load, from the curves run
   of 25 December 2026 in build/datasheet.

The noise figure is least between 1.64 and 1.68 GHz at every corner, a little below 1.8 GHz, and is highest at
ss_1v08_85c, where it is 3.01 dB at 1.8 GHz.

Stability
~~~~~~~~~

.. figure:: plots/stability.png

   Least Rollett K and greatest abs(Delta) over the nine codes with CTRIM and ITRIM each at 0, 8 and 15, from 50 ohm
   ports on ideal supplies, from the sign-off run of 25 December 2026 in build/signoff/kowtrim_lna.

.. figure:: plots/stability_package.png

   Least Rollett K and greatest abs(Delta) over the same nine codes with VDD and VSS through the bond wires named
   under Supply and ground, from the sign-off run of 25 December 2026 in build/signoff/kowtrim_lna.

The supply and ground wires bring the least K down from above 200 to between 1.29 and 2.52, at 1.49 to 1.73 GHz.
abs(Delta) is greatest at the lowest frequency, 0.1 GHz, where it stays below 0.97.

Input resonance against CTRIM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/resonance.png

   Frequency where the imaginary part of the input impedance crosses zero, at every CTRIM code with ITRIM at 8, from
   the curves run of 25 December 2026 in build/datasheet.

A higher code lowers the resonance at every step, from between 1918 and 1966 MHz at code 0 to between 1721 and
1746 MHz at code 15, so every corner has a code within 1% of 1.8 GHz. The steps shrink from 22 to 26 MHz at the
lowest code to 6.8 to 7.7 MHz at the highest, since each cell adds a smaller part of a larger bank, and the bank
bench's row holds the least step at 2 MHz or more at every corner.

Supply current against ITRIM
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/supply.png

   Supply current with EN high, IREF's 50 uA included, at every ITRIM code with CTRIM at 8, averaged from 900 ns to
   1 us after the rising edge of EN, from the curves run of 25 December 2026 in build/datasheet.

The current rises in steps of about 0.6 mA a code, from between 8.3 and 8.6 mA at code 0 to between 17.0 and
17.6 mA at code 15, so every corner has a code within 5% of 13.3 mA, and code 8 is the nearest at each. At 1.08 V
the comparator of stage 2's bias loop runs short of headroom at the top codes, so at ss_1v08_85c the steps shrink
above code 10, to 3.7% from code 14 to 15, and the loop gain at ITRIM 15 falls from about 37 dB to 15 dB there (bias_loop bench of the
sign-off run). The trim ends on codes 7 to 10 at every corner.

Two tones
~~~~~~~~~

.. figure:: plots/two_tone.png

   Output power of one tone and of its third-order product against the input power of each tone, from the
   behavioural model at tt_1v20_27c, with the transistors' tones and products at -30 dBm a tone (left), and the
   transistors' output spectrum over one 200 ns beat (right), from the two-tone run of make two-tone that ended on
   25 December 2026 at 01:02 UTC, in build/two_tone.

Behavioural model
-----------------

A Python model of gain, noise figure and IIP3 (kowtrim/model.py) describes the macro as two stages, from the source
to TANK and from TANK to RFOUT. Each stage is a gain, a noise contribution and a third-order polynomial whose
coefficients come from single-tone sweeps of the extracted core at the corner. The cascade includes the mixing of
stage 1's second-order products in stage 2. The document Behavioural model gives the equations and the sweep.

The model's IIP3 is the figure that the specification judges. The two-tone run of `make two-tone` of 25 December
2026 that ended at 01:02 UTC put it within 0.15 dB of a two-tone transient of the transistors at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model IIP3
     - Two-tone IIP3 of the transistors
     - Model S21 against the transistors
   * - tt_1v20_27c
     - -6.36 dBm
     - -6.42 dBm
     - -0.15 dB
   * - ss_1v08_85c
     - -6.45 dBm
     - -6.42 dBm
     - -0.13 dB
   * - ss_1v08_m40c
     - -7.29 dBm
     - -7.39 dBm
     - -0.16 dB
   * - ff_1v32_m40c
     - -5.62 dBm
     - -5.77 dBm
     - -0.16 dB
   * - ss_1v08_m40c_bcs
     - -5.28 dBm
     - -5.17 dBm
     - -0.13 dB

The two-tone figure is the worse of the lower and upper products. Stage 2 sets the IIP3, so a receiver that follows
the macro with more gain should budget its own linearity against an IIP3 of -7.4 dBm at the slow cold corner.

Layout
------

.. figure:: layout.png

   The drawn core lna_core, 434.8 by 233.3 um, drawn by the Magic Tcl scripts under layout/ and plotted by
   make doc/layout.png on 25 December 2026.

The core holds both stages, the capacitor bank as a common-centroid array of MIM units and unit cells with dummies
on its edge, the bias DAC with its interdigitated units, its common-centroid comparator devices and rsil
resistors, and the supply decoupling. Lg, Ls and Lload are outside it.
The document Drawn core gives the placement and the matching.
