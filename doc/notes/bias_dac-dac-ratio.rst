DAC ratio moved with the supply
===============================

In the first cut of bias_dac the DAC switches drained straight into the PMOS diode, so the unit drains sat at
VDD minus the diode's source-gate voltage while the reference diode sat at its own gate voltage. At code 8 the DAC
current was 4.0% above IREF at tt_1v20_27c, 8.5% above at ff_1v32_m40c and 1.2% below at ss_1v08_m40c.

Cause
-----

The sg13_lv_nmos output conductance is large even at L = 4 um. In moderate inversion a unit changes its current
by 10% to 30% per volt of drain voltage, and the difference in drain voltage between the reference and the units
ranged from 30 mV to 440 mV over the corners.

Fix
---

A common cascode (MCAS) now sits between the switches and the PMOS diode. Its gate comes from a stack of MC2 over
two DAC units (MB2) fed with IDAC/16 by one PMOS unit, so the switch node stays near the reference diode's drain
voltage. The code-8 ratio is now within -1.6% to +0.8% at the four corners. At ss_1v08_m40c the PMOS diode leaves
MCAS only about 0.1 V, so MCAS runs in triode there and the remaining error is set by headroom.

These figures come from block benches of bias_dac alone, run outside CI while the cell was designed. Their decks were not kept, so the figures can't be reproduced from the repository.
