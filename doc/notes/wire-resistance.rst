Wire resistance in the drawn core
=================================

signoff extracts the drawn core with wiring capacitance only, its default, and every row of the sign-off
configuration is judged on that netlist. A trial with wire resistance as well (parasitics = "rc", now
sweeps/rc.toml) showed two faults of the first drawing that the capacitance-only netlist cannot show.

The figures below come from runs at tt_1v20_27c on 24 December 2026, on the netlist that
`signoff extract sweeps/rc.toml lna_core` wrote for each version of the layout scripts. The currents and node
voltages come from operating points of a scratch copy of the noise bench's deck, kept outside the repository, that
prints them. S11, S21 and the noise figure come from `signoff sim sweeps/rc.toml sparam noise`. The series
resistances come from solving each net's extracted resistors with a scratch script, also outside the repository. The same benches on the capacitance-only netlist of the first drawing gave 13.29 mA from the
supply, 6.08 mA in stage 1, S11 of -33.8 dB and a noise figure of 2.21 dB.

Bias replicas set the stages high
---------------------------------

With wire resistance, the first drawing drew 15.77 mA from the supply at the reset code, 19% above the 13.29 mA
of the capacitance-only netlist, and stage 1 drew 7.51 mA.

Cause
~~~~~

Magic's extraction gives each via2 or via3 cut about 20 ohm. Three wiring faults in the bias DAC each lifted the
bias lines against the stages that they set.

- The mirror's current reached the replicas along the same wires of R1 and R3 from which the filter resistors
  took VB1 and VB3. The drop of 190 uA and 410 uA along those wires put VB1 about 10 mV and VB3 about 20 mV above
  the replicas' gates, so M1 and M3 ran at more current than MR1 and MR3.
- The replicas sat at the far end of their row, and each took its source to VSS through a single via2 cut.
- The bias DAC's ground reached the core's VSS trunk through a single via3 cut.

Fix
~~~

- R1 and R3 each have a second spine, R1K and R3K, that carries no current and joins the filter resistors to the
  replicas' row only, so VB1 and VB3 sense the replicas' gates.
- The replicas come first in their row, next to the spines, and a single finger on VSS takes its source down
  through a column of via2 cuts.
- The bias DAC's VSS pin joins the trunk through a column of via3 cuts and a 1.8 um metal4.

After these changes the same operating point gives 13.55 mA from the supply, 2% above the capacitance-only
netlist. VB1 is within 0.4 mV and VB3 within 0.8 mV of the replicas' gates, and M3's source is within 0.5 mV of
MR3's. M1's source sits 1.4 mV below MR1's, because M1 returns through SRC and the LSGND wire and MR1 through the
core's VSS.

Series resistance at the input
------------------------------

With wire resistance, the first drawing gave S11 of -18.1 dB with the real part of the input impedance at 64 ohm
against 52 ohm, and a noise figure of 2.92 dB at tt_1v20_27c. Part of that came from the higher bias, which raises
the real part through the transit frequency.

Cause
~~~~~

The whole input current flows along G from the bank's top plates to M1's gates and along LNA_IN from the pin to
the bank. Solving the extracted resistor network of each net, with the bank's plates joined and the current shared
equally among M1's 64 gate contacts, gave 9.6 ohm on G and 5.0 ohm on LNA_IN. Most of G's share was in the via
stacks where G leaves the bank and enters stage 1, with two to four cuts each.

Fix
~~~

G leaves the bank through via stacks of 2.8 um by 1.2 um and joins a G spine of stage 1 that is 2 um wide, through
a via2 array of the same height. This brings G's share to 4.9 ohm. With the bias repair as well, the run at
tt_1v20_27c gives S11 of -20.1 dB and a noise figure of 2.87 dB.

Top metals at the input
~~~~~~~~~~~~~~~~~~~~~~~

G now runs on TopMetal1 from the bank's right edge into stage 1, and LNA_IN on TopMetal2 from the core's left
edge to the bank's port, with via arrays at every change of layer. In stage 1 a metal3 strap runs over each of
M1's gate rows with a via2 cut at every finger, and the upper strap rises along its length to TopMetal1. The
document Drawn core, section Input wiring, gives the drawing and what the core expects of the bank.

layout/series_resistance.py solves each input net of the netlist that `signoff extract sweeps/rc.toml lna_core`
wrote, at the reset code. It joins the bank's top plates and shares G's current equally among M1's 64 gates, and
it shares LNA_IN's current among the C0 plates and bit 3's switch in proportion to their MIM area. It also solves
the node of each bit that the code turns on, from its switch to its plates, and counts it at the input times the
square of its share of the current, 40% for bit 3. On the drawing before this change it gives G 4.91 ohm, as
the scratch script did. For LNA_IN the scratch script gave 5.0 ohm, the area shares give 5.53 ohm and joining
every C0 plate and switch source gives 4.91 ohm, so the figure hangs on where the current is taken to go.

.. list-table::
   :header-rows: 1

   * - Drawing
     - G
     - LNA_IN
     - Bit 3 at the input (20.49 ohm at 40%)
     - Total
   * - Before, metal3 and the via stacks above
     - 4.91 ohm
     - 5.53 ohm
     - 3.28 ohm
     - 13.73 ohm
   * - Top metals
     - 0.60 ohm
     - 4.34 ohm
     - 3.28 ohm
     - 8.23 ohm

`signoff sim sweeps/rc.toml sparam noise --corner tt_1v20_27c --samples 0` and the same benches of
signoff/kowtrim_lna.toml on the capacitance-only netlist gave, on 24 December 2026:

.. list-table::
   :header-rows: 1

   * - Drawing and netlist
     - S11 at 1.8 GHz
     - Input resonance
     - Noise figure at 1.8 GHz
   * - Before, with wire resistance
     - -20.1 dB
     - 1793 MHz
     - 2.87 dB
   * - Before, capacitance only
     - -33.8 dB
     - 1792 MHz
     - 2.21 dB
   * - Top metals, with wire resistance
     - -21.4 dB
     - 1752 MHz
     - 2.74 dB
   * - Top metals, capacitance only
     - -23.5 dB
     - 1755 MHz
     - 2.25 dB

Still open
~~~~~~~~~~

The noise figure with wire resistance is still 0.48 dB above the capacitance-only figure. What is left sits in
the bank: LNA_IN's metal2 input bus and metal3 bit lines (4.34 ohm, about 0.6 ohm of it from the port to the
first return resistor) and bit 3's node, whose metal2 bus and bit lines put 20.49 ohm between the switch and its
plates. The bank of unit cells is to carry both on the top metals. A copy of the netlist with wire resistance,
kept outside the repository, with every resistor of LNA_IN and of the bit nodes scaled to a hundredth, gave a
noise figure of 2.29 dB at tt_1v20_27c, 0.04 dB above the capacitance-only figure, and S11 of -21.8 dB. Of G's
0.60 ohm, about 0.2 ohm lies between the bank's plates and stage 1's TopMetal1, most of it in the TopVia2 arrays
where G crosses the dummy column, which the present bank needs since its dummies hold TopMetal1 on VSS.

G's new wiring adds 29 fF to the gate's wiring capacitance, from 114 fF to 143 fF, of which 18 fF is to VSS,
4 fF to SRC and 5 fF to D1, which sees the Miller gain. It moves the input resonance at the reset code from
1792 MHz to 1755 MHz on the capacitance-only netlist, and the reset S11 at typical from -33.8 dB to -23.5 dB. C0
or Lg must be set again with the new bank so that the reset code lands near 1.8 GHz. The rows of the README come
from the sign-off run before this change.
