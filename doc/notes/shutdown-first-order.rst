Shutdown bench step at the fast corner
======================================

On the core with the bank of unit cells, `signoff sim signoff/kowtrim_lna.toml shutdown --corner ff_1v32_m40c
--samples 0` stopped on 24 December 2026 with "Timestep too small" at 10.16 ns, the pins' first breakpoints,
with the step at 10 ns or 5 ns alike, and gave no figure for the row shutdown_current.

Cause
-----

With EN low nothing moves, and the current through vsense is a few nanoamperes. The second-order gear step that
the sign-off's options set rings on that near-zero branch current after the breakpoints, and ngspice cuts the
step until it gives up. A smaller abstol made it fail earlier, at 2.2 ns.

Fix
---

The bench integrates at first order (`option maxord=1` before its transient), which is exact enough for a current
that does not move. The same run at the five corners then gave 0.0077 uA at ff_1v32_m40c and 0.039 uA at worst,
at ss_1v08_85c, the same as before at the other four corners.
