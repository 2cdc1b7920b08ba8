DAC ratio moved with the supply
===============================

Superseded. The PMOS diode of this note was replaced by the rsil reference resistor, with 1 um switches and the
cascode biased from IREF (note Held bias followed the supply). The runs below are of the replaced block.

In the first cut of bias_dac the DAC switches drained straight into the PMOS diode. The unit drains then sat at VDD
less the diode's source-gate voltage, while the reference diode MREF sat at its own gate voltage, so the DAC current
at a given code moved with VDD and with the corner.

Cause
-----

The sg13_lv_nmos output conductance is large even at L = 4 um. A unit in moderate inversion changes its current
noticeably with its drain voltage, and the drains of the units and of MREF differed by a few hundred millivolts.

Fix
---

A common cascode MCAS sits between the switches and the PMOS diode. Its gate comes from a stack of MC2 over two DAC
units (MB2), fed with a tenth of the DAC current by one PMOS unit, so the switch node SUM stays near the voltage of
MREF. The table gives the DAC current in the PMOS diode against Iunit (12 + code), and the drain-source voltage of
MCAS at code 8. It comes from `signoff sim sweeps/bias_dac.toml bias_dac_ratio --corner NAME --samples 0
--schematic`, run at each corner on 24 December 2026, with bias_dac alone and IREF at 50 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 8
     - Code 15
     - MCAS at code 8
   * - tt_1v20_27c
     - -0.8%
     - -0.1%
     - +0.3%
     - 218 mV
   * - ss_1v08_85c
     - -1.7%
     - -1.4%
     - -1.5%
     - 62 mV
   * - ss_1v08_m40c
     - -2.7%
     - -2.5%
     - -2.5%
     - 47 mV
   * - ff_1v32_m40c
     - -0.4%
     - +0.3%
     - +0.8%
     - 404 mV
   * - ss_1v08_m40c_bcs
     - -2.6%
     - -2.5%
     - -2.5%
     - 45 mV

At 1.08 V and -40 C the PMOS diode leaves MCAS less than 50 mV, so MCAS runs in triode and the DAC gives 2.5%
less than its law. At the three slow corners the shortfall is the same at every code to within 0.3%, so it moves
the code that the trim needs and not the step. The same runs give the feeds of MR1 and MR3 within 2.2% of 3.8 and
8.2 times the DAC current.
