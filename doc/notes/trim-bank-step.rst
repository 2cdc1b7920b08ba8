Trim one code off next to the bank's MSB step
=============================================

In `signoff sim signoff/kowtrim_lna.toml trim --corner tt_1v20_27c --samples 0`, run on 24 December 2026 at 03:35
UTC on the extracted core, the match step of the trim procedure chose CTRIM 7 and left the input resonance 0.48%
below 1.8 GHz. Code 6 puts it 0.42% above, so the trim took the second-best code. Both lie inside the ±1% of the
row resonance_trimmed.

Cause
-----

The procedure assumed that every CTRIM code adds one equal unit to the bank, and it predicted the codes between its
two measured codes from that law. The drawn bank departs from it at its two upper bits. The table gives the
resonance of every code at ITRIM 8 and tt_1v20_27c, from an AC sweep run in ngspice on the deck and the extracted
netlist of the run above. From code 7 to code 8 the resonance rises by 0.9 MHz where the even law expects a fall of
about 14 MHz, and the steps from code 3 to 4 and from 11 to 12 are 11 MHz and 4 MHz, against 14 to 24 MHz for their
neighbours. The bench measured codes 8 and 4, and the even law then put code 7 at 1802.7 MHz, where the chip
resonates at 1791.3 MHz.

.. list-table::
   :header-rows: 1

   * - CTRIM
     - Resonance
     - CTRIM
     - Resonance
   * - 0
     - 1930.5 MHz
     - 8
     - 1792.2 MHz
   * - 1
     - 1900.0 MHz
     - 9
     - 1778.2 MHz
   * - 2
     - 1875.9 MHz
     - 10
     - 1766.2 MHz
   * - 3
     - 1852.3 MHz
     - 11
     - 1754.4 MHz
   * - 4
     - 1841.4 MHz
     - 12
     - 1750.6 MHz
   * - 5
     - 1821.7 MHz
     - 13
     - 1740.1 MHz
   * - 6
     - 1807.5 MHz
     - 14
     - 1732.0 MHz
   * - 7
     - 1791.3 MHz
     - 15
     - 1722.9 MHz

The cause lies in the bank's switch circuit and not in its drawing. The same sweep on the schematic netlist gives
2140.3 MHz at code 7 and 2135.4 MHz at code 8, a short step of 4.9 MHz, and the extracted netlist with the wiring
capacitance of the four bit nodes to LNA_IN, G and VSS removed still gives a short MSB step of 3.2 MHz between steps
of 13.9 and 11.7 MHz. These two diagnostic sweeps ran in ngspice on 24 December 2026 at 03:44 and 03:42 UTC, and
their decks were not kept.

`make bank-parasitics` repeats the schematic's case and finds the elements. Its bench (benches/bank_parasitics.py)
sweeps the resonance at codes 3, 4 and 6 to 12 on the schematic as it is, then with the bank's rhigh DC returns,
its rhigh gate feeds or both replaced by plain resistors, and then also with the switches' drain junctions made
negligible. Its run of 24 December 2026 at 05:17 UTC at tt_1v20_27c gave these steps of the resonance.

.. list-table::
   :header-rows: 1

   * - Step
     - Schematic
     - Plain returns
     - Plain gate feeds
     - Both plain
     - Both plain, small drains
   * - 3 to 4
     - 12.4 MHz
     - 13.9 MHz
     - 14.2 MHz
     - 15.7 MHz
     - 17.6 MHz
   * - 6 to 7
     - 15.7 MHz
     - 15.1 MHz
     - 14.6 MHz
     - 13.9 MHz
     - 13.3 MHz
   * - 7 to 8
     - 4.9 MHz
     - 6.9 MHz
     - 7.7 MHz
     - 9.8 MHz
     - 11.1 MHz
   * - 8 to 9
     - 13.5 MHz
     - 12.8 MHz
     - 12.3 MHz
     - 11.7 MHz
     - 11.0 MHz
   * - 11 to 12
     - 4.7 MHz
     - 5.6 MHz
     - 6.0 MHz
     - 6.9 MHz
     - 8.0 MHz

Every bit has the same 50 kohm DC return and 100 kohm gate feed, so the parasitic capacitance of those resistors
loads the bit node of the LSB as much as that of the MSB. The switches of the upper bits have several fingers that
share their drain diffusions, so their bit nodes carry less junction capacitance for each unit than the LSB's single
finger does. Each bit's parasitics are then not in proportion to its weight. The returns and the gate feeds
shorten the MSB step by about as much each, and with both and the drain junctions removed the MSB step lies between
its neighbours. The step from 11 to 12 stays somewhat short, so a smaller part of the cause is still
not found.

The same run tries two changes that keep every element. Widening each bit's return and gate feed by its weight
(0.5 um for the LSB to 4 um for the MSB, at the same lengths) scales their capacitance with the bit. Splitting each
switch into twice the fingers at half the width makes every drain diffusion shared by two fingers, so the junction
scales too.

.. list-table::
   :header-rows: 1

   * - Step
     - Schematic
     - Widened resistors
     - Widened resistors, split fingers
   * - 3 to 4
     - 12.4 MHz
     - 15.5 MHz
     - 16.9 MHz
   * - 7 to 8
     - 4.9 MHz
     - 9.2 MHz
     - 10.1 MHz
   * - 11 to 12
     - 4.7 MHz
     - 7.1 MHz
     - 7.9 MHz

The widened resistors were then drawn in layout/cap_bank.tcl as a trial, which passed DRC and LVS in
`signoff run signoff/lna_core.toml`. On that extracted core at tt_1v20_27c, in runs of the curves, sparam and
noise benches on 24 December 2026 between 05:18 and 05:23 UTC, the step from 7 to 8 became +1.8 MHz, so the bank
was monotonic, but the larger resistors moved the resonance at the reset codes from 1792 MHz to 1761 MHz, S11 at
the reset codes from -33.8 dB to -24.8 dB, S21 from 16.07 dB to 15.85 dB and the noise figure from 2.21 dB to
2.35 dB. The trial was not kept. A bank of unit cells, each with its own single-finger switch, return and gate
feed, with C0 or Lg set again for the resonance, is the fix that remains.

Fix
---

The match step now takes the drawn bank's own law. It counts the bank at code c as B(c) = 12 + c + d(c) units,
where d(c) is the departure of that code from one equal unit a code, and keeps its fit of
1/C = 1/(U B(c)) + 1/Cg. It still solves for the unit U and the gate's capacitance Cg from two or more files, so U
follows the MIM spread of each part.

The departures come from the typical corner's extracted core. The curves bench now also writes the input impedance
at every CTRIM code, and `python3 -m kowtrim.derive_bank_law write build/h_bank/tt` fits a series RLC to each code
with the procedure's own fit and writes the table to the module kowtrim.bank_law. The law in the tree comes from
`signoff sim sweeps/datasheet.toml curves --corner tt_1v20_27c --samples 0 --out build/h_bank/tt`, a run that
ended on 24 December 2026 at 03:50 UTC. U and Cg of the law are those of the even law fitted to all sixteen codes,
and any other pair gives the match step the same predictions. The departure falls by 1.08 units from code 7 to
code 8, from +0.43 to -0.64, so the MSB adds 0.08 units less than the three lower bits together.

Check on the curves runs
~~~~~~~~~~~~~~~~~~~~~~~~

`python3 -m kowtrim.derive_bank_law check build/datasheet --corner NAME` feeds the match step the resonances of
codes 8 and 4, or 8 and 12 when code 8 lies above 1.8 GHz, as the trim bench picks them, and compares its
prediction with the resonance of every code. It ran with all five locked corners on the curves runs in
build/datasheet, made on 24 December 2026 between 03:31 and 03:36 UTC, which hold ITRIM at 8. The match step
chose the nearest code at all five corners. At tt_1v20_27c, where the law was taken, the prediction matches every
code exactly.

.. list-table::
   :header-rows: 1

   * - Corner
     - Files at
     - Code chosen
     - Nearest code
     - Largest prediction error
     - Even law chose
   * - tt_1v20_27c
     - 8 and 4
     - 6 (+0.42%)
     - 6
     - 0.000%
     - 7 (-0.48%)
   * - ss_1v08_85c
     - 8 and 4
     - 8 (-0.04%)
     - 8
     - 0.056%
     - 8
   * - ss_1v08_m40c
     - 8 and 4
     - 5 (+0.26%)
     - 5
     - 0.044%
     - 6 (-0.48%)
   * - ff_1v32_m40c
     - 8 and 4
     - 6 (+0.04%)
     - 6
     - 0.035%
     - 7 (-0.80%)
   * - ss_1v08_m40c_bcs
     - 8 and 12
     - 9 (-0.32%)
     - 9
     - 0.075%
     - 9

The table gives the check's output at nine of the codes at tt_1v20_27c and ss_1v08_m40c.

.. list-table::
   :header-rows: 1

   * - CTRIM
     - tt_1v20_27c predicted
     - tt_1v20_27c simulated
     - ss_1v08_m40c predicted
     - ss_1v08_m40c simulated
   * - 0
     - 1930.49 MHz
     - 1930.48 MHz
     - 1907.28 MHz
     - 1906.44 MHz
   * - 2
     - 1875.94 MHz
     - 1875.94 MHz
     - 1855.76 MHz
     - 1855.55 MHz
   * - 4
     - 1841.40 MHz
     - 1841.40 MHz
     - 1823.17 MHz
     - 1823.17 MHz
   * - 5
     - 1821.65 MHz
     - 1821.65 MHz
     - 1804.55 MHz
     - 1804.71 MHz
   * - 6
     - 1807.50 MHz
     - 1807.50 MHz
     - 1791.21 MHz
     - 1791.28 MHz
   * - 7
     - 1791.28 MHz
     - 1791.28 MHz
     - 1775.94 MHz
     - 1776.10 MHz
   * - 8
     - 1792.17 MHz
     - 1792.17 MHz
     - 1776.77 MHz
     - 1776.77 MHz
   * - 12
     - 1750.58 MHz
     - 1750.58 MHz
     - 1737.62 MHz
     - 1737.77 MHz
   * - 15
     - 1722.88 MHz
     - 1722.88 MHz
     - 1711.57 MHz
     - 1711.76 MHz

Trim bench
~~~~~~~~~~

`signoff sim signoff/kowtrim_lna.toml trim --corner NAME --samples 0 --out build/h_bank/NAME` ran with the new law
at each locked corner on 24 December 2026 between 03:49 and 03:53 UTC, one corner at a time, and once with
`--samples 2` at ss_1v08_m40c at 03:56 UTC. The bench trims ITRIM first, so the match step ran at ITRIM 7 to 11. At
each corner its predicted resonance lay within 0.47 MHz of the one that the bench then measured. An AC sweep of the
two codes on either side of the chosen code, run in ngspice on the trimmed deck of each of the five corners at
03:54 and 03:55 UTC, found none nearer 1.8 GHz. The two samples had no such sweep.

.. list-table::
   :header-rows: 1

   * - Corner
     - ITRIM
     - CTRIM
     - Resonance error
     - Bias error
     - Repeat supply change
   * - tt_1v20_27c
     - 8
     - 6
     - +0.42%
     - -0.29%
     - 0%
   * - ss_1v08_85c
     - 9
     - 7
     - +0.03%
     - -1.23%
     - 0%
   * - ss_1v08_m40c
     - 10
     - 6
     - -0.06%
     - -0.17%
     - 0%
   * - ff_1v32_m40c
     - 7
     - 6
     - -0.20%
     - +0.38%
     - 0%
   * - ss_1v08_m40c_bcs
     - 9
     - 9
     - -0.10%
     - -1.61%
     - 0%
   * - ss_1v08_m40c, sample 1
     - 11
     - 6
     - -0.18%
     - -1.15%
     - 0%
   * - ss_1v08_m40c, sample 2
     - 10
     - 6
     - -0.05%
     - -1.63%
     - 0%

In the trim bench's runs with the even law, on 24 December 2026 between 03:35 and 03:39 UTC, the match step chose
code 7 at -0.48% at tt_1v20_27c and code 8 at +0.11% at ss_1v08_85c. With the bank law it chooses codes 6 and 7
there, both nearer 1.8 GHz.

What the law does not fix
~~~~~~~~~~~~~~~~~~~~~~~~~

The bank itself still steps unevenly. Codes 7 and 8 give almost the same resonance, and code 8 still lies 0.9 MHz
above code 7 at tt_1v20_27c, so the bank is not monotonic and one of its sixteen codes adds almost nothing. The law
only lets the procedure choose the nearest code. The test of the trim procedure that asks for a resonance falling
at every code fails on this law and stands as a listed miss.

The law was taken at one corner and at ITRIM 8. The 64-sample trim of `make trim64` has not been run with it.
