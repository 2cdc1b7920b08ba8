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
MREF. `signoff sim sweeps/bias_dac.toml bias_dac_ratio --corner NAME --samples 0 --schematic`, run at each corner
on 24 December 2026 with bias_dac alone, then gave the DAC current within -0.8% to +0.3% of Iunit (12 + code) at
tt_1v20_27c and within -0.4% to +0.8% at ff_1v32_m40c over codes 0, 8 and 15.

At the three slow corners the DAC gave 2.5% less than its law at every code, to within 0.3%, because the PMOS
diode left MCAS 45 to 62 mV at 1.08 V, so MCAS ran in triode. That moved the code that the trim needs and not the
step. The same runs gave the feeds of MR1 and MR3 within 2.2% of 3.8 and 8.2 times the DAC current.
