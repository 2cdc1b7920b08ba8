Wire resistance in the drawn core
=================================

signoff extracts the drawn core with wiring capacitance only, and every row of the sign-off configuration is judged
on that netlist. Extractions with wire resistance as well (sweeps/rc.toml, `make rc-check`) showed two faults of
the first drawing that the capacitance-only netlist cannot show.

Bias replicas set the stages high
---------------------------------

With wire resistance, the first drawing drew 15.77 mA from the supply at the reset code at tt_1v20_27c, 19% above
the 13.29 mA of the capacitance-only netlist, in operating points of a scratch copy of the noise bench on
24 December 2026, kept outside the repository.

The mirror's current reached the replicas along the same wires of R1 and R3 from which the filter resistors took
VB1 and VB3, which put VB1 about 10 mV and VB3 about 20 mV above the replicas' gates. The replicas also sat at the
far end of their row on single via2 cuts to VSS, and the bias DAC's ground reached the core's trunk through one
via3 cut.

R1 and R3 each have a second spine, R1K and R3K, that carries no current and takes the filter resistors to the
replicas' row only, the replicas come first in their row with a column of via2 cuts to VSS, and the bias DAC's VSS
joins the trunk through a column of via3 cuts. The same operating point then gave 13.55 mA, 2% above the
capacitance-only netlist.

The servoed bias that replaced these replicas senses VRT, X1 and X3T on lines of their own, but MR3's 430 uA still
reaches it from RDB over about 54 ohm of common wire and 25 ohm to each finger, which holds its drain some 28 mV
below X3. In the rc-check run of 25 December 2026 that ended at 00:47 UTC the supply current at the reset codes was
3.2% to 4.3% above the capacitance-only netlist. The tester's trim takes that offset out. `signoff sim sweeps/rc.toml
bias_held` at the five corners with 16 mismatch samples, which ended at 01:05 UTC (build/held_rc), held the
tester's code within -2.98% and +3.64%.

Series resistance at the input
------------------------------

On the first drawing, layout/series_resistance.py put 4.91 ohm on G, 5.53 ohm on LNA_IN and 20.49 ohm on bit 3's
node, which carries 40% of the input current and so counts 3.28 ohm at the input: 13.7 ohm in all. The noise
figure rose by 0.55 dB to 0.71 dB over the five corners against the capacitance-only netlist, and S11 at the reset
codes at tt_1v20_27c went from -33.8 dB to -20.1 dB, in the rc-check run of 24 December 2026 at 01:56 UTC.

Cause
~~~~~

G left the bank and entered stage 1 through via stacks of two to four cuts and reached M1's 64 gates along 0.2 um
metal2 rows from one end. LNA_IN ran on a metal2 bus and metal3 lines along the bank, and each bit's node on
metal2 and metal3 from its switch to its plates.

Fix
~~~

Each cell of the bank of unit cells has its switch under its own plate, so its node is one via stack. LNA_IN runs
on a TopMetal2 plane over the bank's active units, and G leaves the bank on TopMetal1 through TopVia2 arrays over a
whole plate. In stage 1 a metal3 strap runs over each of M1's gate rows with a via2 cut at every finger, and the
upper strap rises to TopMetal1 along its length. The solver gives 0.81 ohm on G, 0.31 ohm on LNA_IN and 0.02 ohm
for each of the eight cells that CTRIM 8 turns on, 1.27 ohm in all. In the rc-check run of 24 December 2026 that
ended at 08:51 UTC the noise figure lies 0.03 dB to 0.11 dB above the capacitance-only figure at the five corners
and S11 at -22 dB or lower (document Drawn core, section Extraction).

G's straps in stage 1 add about 29 fF to the gate's wiring capacitance, 18 fF of it to VSS, which Lg absorbs when
it is set for the resonance.
