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

bias_dac is not changed for it. The pin drivers of benches/pins.inc now start every pin at its level (pins_start
is 1 by default), so that an operating point that falls back to a transient from time zero still sees EN high and
the trim pins at their codes, and settles on the live chip. Only the transients that need the EN edge, in the
function, power and trim benches and the bias_dac start-up and step decks, set pins_start to 0 and reset first, and
the trim bench sets it back to 1 before each of its operating points. The rows idd_op_sparam, idd_op_package,
idd_op_noise and idd_op_trim still hold the supply current of every operating point above 6.65 mA at every corner,
in case a fallback settles on the second state of the cascode loop.
