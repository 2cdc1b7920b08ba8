Operating point falls back to a disabled chip
=============================================

In one of the 64 mismatch samples that `signoff sim sweeps/trim64.toml trim` ran at ss_1v08_m40c on 24 December
2026 (sample 53), the first operating point of the trim bench gave 0.050 mA from the supply. That run was made while
spice/lna_core.spice still held the estimated wire loads. 0.050 mA is IREF alone, the current of a disabled chip, and
the S11 at the reset codes of that sample comes from it.

Cause
-----

The operating point did not converge in that sample. Dynamic gmin stepping, true gmin stepping and source stepping
all failed, and ngspice then found the point with a transient from the sources' values at time zero, without an
error. The pin drivers of the benches start EN at 0 V unless pins_start is 1, so that transient settled with
the chip disabled. The failure is numerical and comes and goes with the draw of each sample, so a change anywhere in
the netlist can move it to another sample.

Fix
---

bias_dac is not changed for it. The block decks of bias_dac set pins_start to 1 before every operating point, so
that a fallback still sees EN high and the trim pins at their codes. The trim, sparam and noise benches still take
their operating points with pins_start at 0, so a fallback there gives the AC results of a disabled chip. The rows
idd_op_trim, idd_op_sparam and idd_op_noise catch it at the nominal corners, but not in mismatch samples. The bias
search of the trim bench runs on transients and is not affected.
