Design review
=============

The plan of kowtrim_lna was reviewed before design work by reading and hand calculation, with no simulation. Each
finding below gives the failing case, its severity, the fix taken in the design and the test or run that covers it.
Findings R24 to R28 come from a later review of the signed macro on its runs and files, R31 from the review of
the changed plan, and R45 from a trim held over supply and temperature. Every finding listed here has its cover.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With Qs = 2 the input loop has about 200 ohm of reactance, so S11 stays under -8 dB until Cin is off by about
       20%. Every code meets -8 dB at every corner, so the S11 rows cannot show that the trim works.
     - serious
     - The trim bench prints the input resonance after trim, held by the project's row resonance_trimmed at ±1% of
       1.8 GHz. The CTRIM bit-reversal fault aims at that row.
     - Trim bench, row resonance_trimmed, and the planted fault ctrim_bit_reversal, which the signoff run catches.
   * - R2
     - M1's gate-drain overlap counts about twice through the cascode, so a gate sized from Cgs alone resonates near
       1.5 GHz with a real part of 31 to 37 ohm.
     - serious
     - W1 was set from the gate's whole capacitance at 1.8 GHz in an AC run of lna_stage1 loaded by M2 and the tank
       (0.54 pF at 320 um, in an AC run of lna_stage1 outside CI whose deck was not kept). Lg and Ls were set from the simulated input impedance with the bank, the switches and the
       estimated wire loads in place.
     - Sparam bench, f_res_mhz at the reset codes. Row s21.
   * - R3
     - The cascode, tank, M3 and Rd take 0.17 to 0.35 of F - 1 at typical, not 0.10, which puts NF at 4.2 to 4.7 dB
       at ss_1v08_85c.
     - serious
     - Budget 0.25 at typical. Stage 1's transconductance is kept high so that the tank's resistance stays low.
     - Rows nf and nf_tt_stretch, with the contributions in the noise bench's log.
   * - R4
     - A noisy 50 ohm load adds 0.04 to 0.09 to F, so the figure is not the two-port noise figure.
     - moderate
     - The load has noisy=0. The source is noiseless too, and its 290 K noise is added in the figure, because an
       instance temperature on an ngspice 45 resistor is offset by TNOM.
     - Test test_noise_figure_of_pad, a matched pad in the noise bench's form whose noise figure equals its loss.
   * - R5
     - A gain split counted from LNA_IN gives 26 dB of S21 and an IIP3 near -14 dBm.
     - serious
     - Gains count from RFIN, about 13 dB to TANK and 2 dB in M3.
     - Sparam and function benches. The model bench's stage 1 spans RFIN to TANK with Lg and the bank inside, and
       rows iip3 and model_s21 judge it at every corner.
   * - R6
     - Rb3 tied to VDD moves the model's IIP3 by only 1 to 2 dB and would not fail iip3.
     - serious
     - The model's planted fault is Rq drawn ten times too large.
     - Planted fault rq_ten_times against row iip3. The sign-off run of 25 December 2026 that ended at 00:28 UTC
       caught it with a model IIP3 of -16.3 to -19.2 dBm over the five corners.
   * - R7
     - With a -30 dBm tone the supply current carries about ±7% of ripple, so a 5% start-up band never holds.
     - serious
     - Start-up is measured in its own transient with no signal at a coarse step. The gain window is a second
       transient from the enabled state.
     - Function bench, row startup.
   * - R8
     - K was checked only with ITRIM at reset. ITRIM 15 can take K below 1 at ff_1v32_m40c.
     - moderate
     - The sparam bench sweeps CTRIM and ITRIM each at 0, 8 and 15 and takes the worst K and Delta of all nine runs.
     - Rows rollett_k and rollett_delta.
   * - R9
     - A resonance that needs code 17 written into four bits sets code 1 and puts the resonance 6.5% high.
     - moderate
     - The bank moves the resonance by +10.0% to -5.2% from code 0 to 15 at tt_1v20_27c (the signoff run made by .ci/run on a clean clone on 23 December 2026).
       The Python trim procedure clamps to 0 to 15 and prints saturated = 1.
     - Trim bench at ss_1v08_85c. Tests test_resonance_needing_code_17_clamps_to_15 and
       test_resonance_below_code_0_clamps_to_0 on synthetic Touchstone files in tests/cases/.
   * - R10
     - At ss_1v08_85c S21 falls to about 10.7 dB from a 14 dB typical budget.
     - moderate
     - Rq and Rd are rsil, whose temperature coefficient offsets its bcs spread at 85 C.
     - Row s21.
   * - R11
     - An extracted core with about 250 devices makes a fine-step 1.1 us transient take about 10 minutes.
     - moderate
     - The fine-step transient covers only the gain window, and start-up runs at a coarse step with no tone.
     - The signoff run's wall time, recorded in the README with the run that made it.
   * - R12
     - A trim check that drew a new mismatch sample would compare two chips' mirrors and fail bias_trimmed on about
       40% of samples.
     - moderate
     - Every ngspice run of one sample includes the same header, seed and netlist with the same instance lines,
       and varies only parameters and analyses, so every run draws the same mismatch.
     - Trim bench prints repeat_idd_delta_pct, the reset codes measured again in a separate ngspice run. It read
       exactly 0 in all 69 runs of the sign-off run of 25 December 2026 that ended at 00:28 UTC, where a second chip
       would differ by percent.

Review of the first cut
-----------------------

The first cut was reviewed on its netlists and on runs of its own benches at the locked corners, at crossings of
the ranges, and with a supply network added to the S-parameter bench. A further review of the changed plan added
R19 to R23.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - With VDD through 1 nH and VSS through 0.5 nH, K falls below 1 at ff_1v32_m40c, CTRIM 0, ITRIM 15. An
       undamped 20 pF across the supply inside the macro makes it worse.
     - serious
     - Ls returns on its own pin LSGND, and the core holds 20 pF in series with 10 ohm (supply loop Q of 0.87).
       See the note on instability through the shared ground wire.
     - Bench sparam_package, project rows k_package and delta_package at every corner.
   * - R14
     - ss_1v08_m40c with resistors and capacitors at bcs gives S21 of 11.2 dB on the schematic, because rsil is
       lowest there and Rq sets the tank's gain.
     - serious
     - The fifth locked corner ss_1v08_m40c_bcs. Rq raised from 47 to 60 ohm, with no change of current.
     - Every locked row at ss_1v08_m40c_bcs.
   * - R15
     - The ITRIM code needed spans 10 to 15 over 16 samples at ss_1v08_m40c, and two samples end on code 15,
       because the single narrow replicas set most of the spread.
     - serious
     - Replicas of at least two whole 5 um fingers, and the DAC's fixed part moved to centre the codes.
     - The 64-sample trim run at ss_1v08_m40c and ff_1v32_m40c outside CI (make trim64), recorded in the note on
       the trim range.
   * - R16
     - The AC runs start from an operating point with EN high, and the DAC's cascode loop has a second state at zero
       current. Nothing showed that the operating point is the live one.
     - moderate
     - sparam, sparam_package, noise and every AC run of the trim bench print idd_op_ma.
     - Project rows idd_op_sparam, idd_op_package, idd_op_noise and idd_op_trim, above 6.65 mA.
   * - R17
     - EN and the trim pins were driven by ideal sources.
     - moderate
     - Every bench drives them from 1 kohm with 100 ps edges (benches/pins.inc). This exposed the drivers' noise in
       the bank switches, now fed through 100 kohm gate resistors.
     - Every bench. Row nf.
   * - R18
     - The bias_dac figures of the design notes came from block decks that were not kept.
     - moderate
     - The block decks are kept under benches/ with a make target, and the notes name them.
     - The bias_dac block decks (benches/bias_dac_ratio.sp, bias_dac_step.sp, bias_dac_startup.sp and
       bias_dac_ramp.sp) run at every locked corner by make bias-decks with sweeps/bias_dac.toml, outside CI.
   * - R19
     - Taking the match's S-parameters at ITRIM 8 trims the resonance wrong when the bias step then moves ITRIM.
     - serious
     - Bias first, then the match at the returned ITRIM. Files carry both codes, and the match step refuses a file
       that names other codes.
     - The trim bench, which runs the bias step, applies its code and only then measures the files. Tests
       test_files_at_another_itrim_are_refused (files at ITRIM 8 given with --itrim 13) and
       test_file_given_as_another_ctrim_is_refused.
   * - R20
     - Ls and the RF source's ground share the VSS wire, which adds to the degeneration and costs about 1.2 dB of
       S21.
     - serious
     - LSGND with its own 0.5 nH wire, counted in the degeneration of 1.0 nH.
     - Project rows k_package, delta_package and s21_package at every corner.
   * - R21
     - Replicas of one whole finger would still spread the code by about one code, and 64 samples would need code
       14.9 at ss_1v08_m40c.
     - moderate
     - At least two whole fingers for each replica and the DAC's fixed part moved.
     - The 64-sample trim run.
   * - R22
     - A single-tone fit per stage leaves out stage 1's second-order products mixing in stage 2, so the model would
       read 1 to 2 dB optimistic.
     - moderate
     - a2 per stage from the second harmonic, and the cross term 2·a1·a2·b2 in the cascade. The drawn amplifier holds
       TANK at DC through Lload, so the model takes the difference products from the measured shift of TANK's mean
       and the sum products from the second harmonic (see the document Behavioural model).
     - Model bench, rows iip3 and model_s21. The two-tone run of make two-tone, recorded in the document Behavioural
       model. Tests test_cascade_of_unequal_stages, test_cascade_of_unequal_stages_reversed and
       test_two_tone_of_a_cascade_meets_the_model.
   * - R23
     - The plan's CPU estimate for the extracted run was stale.
     - moderate
     - The estimate starts from the measured run, and one extracted trim sample and one extracted sparam run are
       timed as soon as the core extracts.
     - The CI wall time recorded in the README.
   * - R24
     - The drawn bank was not monotonic: from CTRIM 7 to 8 the input resonance rose by 0.5 to 1.3 MHz at every
       corner, and the match step hid this behind a table fitted to one extraction, which picked one code off in 3
       of 16 held-out cases with equal steps.
     - serious
     - The switched bits are 15 identical unit cells, each with its own MIM unit, 4 um single-finger switch, DC
       return and gate feed, the bit of weight 2^k being 2^k cells of the common-centroid array. The table and its
       generator are gone (note Trim one code off next to the bank's MSB step).
     - Bank bench and the project row bank_least_step at every corner on the extracted core. Test
       test_resonance_falls_as_the_code_rises, no longer a listed miss. The layout fault bank_msb_to_lsb, one MSB
       cell on the LSB line, caught by lvs.
   * - R25
     - About 10 ohm of wiring in series with the input cost 0.55 to 0.71 dB of noise figure on the extraction with
       wire resistance, which the capacitance-only extraction does not show.
     - serious
     - LNA_IN runs on a TopMetal2 plane over the bank's active units and G on TopMetal1 into stage 1, whose gate
       rows carry metal3 straps with a via at every finger. Every change of layer is an array of cuts.
     - make rc-check at the five corners, which also solves the input nets with layout/series_resistance.py, recorded
       in the document Drawn core, section Input wiring. Tests of the solver in tests/test_series_resistance.py.
   * - R26
     - The match step refused a file with no `! CTRIM c ITRIM i` line, as a network analyser writes it.
     - moderate
     - The line is optional. Without it the codes come from the command line, which the command says on its error
       stream; a line that names other codes is still refused.
     - Tests test_file_without_code_line_takes_the_arguments, test_every_file_without_code_line_is_named,
       test_line_that_agrees_is_taken_silently and test_file_given_as_another_ctrim_is_refused.
   * - R27
     - The one-point bias step takes a supply current proportional to 14.2 + code from tt_1v20_27c, and the offset
       moves with the corner.
     - moderate
     - The datasheet gives each corner's offset from the supply-current curves and says when one point is enough.
     - The curves run of make datasheet. Tests test_one_point_is_off_where_the_offset_is_off_the_design and
       test_two_points_find_the_code_at_every_offset.
   * - R28
     - The datasheet gave no compression point, no reverse isolation and no network views for a system simulation.
     - moderate
     - P1dB from a single-tone transient sweep of the extracted core at each corner (make p1db), S12 at 1.8 GHz from
       the sparam and sparam_package benches, and make views, which writes a Touchstone file per corner at the reset
       and trimmed codes with the two-port noise parameters fitted from noise runs at 13 source impedances.
     - Datasheet rows with their runs. make views-check in make test reads the typical views back with scikit-rf
       against the sign-off's S21 and noise figure. Tests in tests/test_views.py, tests/test_noise_parameters.py
       and tests/test_compression.py.
   * - R31
     - A law of 12 + code with a fitted offset leaves out the off cells' shunt at G and mispredicts code 0 by about
       -0.9%, and the cells' loading would move the reset resonance so that ff_1v32_m40c trims near codes 2 to 4.
     - moderate
     - The match step counts the cell's on and off values and the off cells' shunt from the drawn cell's extracted
       capacitances and fits only the unit and the gate, asking for a third code when the shunt's spread would move
       the choice. Lg and Ls were set again, so that every corner trims to CTRIM 7 to 9.
     - Test case trim_shunt with tests test_law_without_the_shunt_mispredicts_code_0 and
       test_two_files_ask_for_a_third_code_when_the_shunt_moves_the_choice. The trim bench's codes at the five
       corners in the sign-off run.
   * - R45
     - A part trimmed at 1.2 V and 27 C keeps its code, and the replicas' drains did not follow VDD, so the held
       current left ±5%.
     - serious
     - Replicas servoed to their devices' drain voltages.
     - Row bias_held at five corners. make held-crossings.
