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

Still open
~~~~~~~~~~

About 10 ohm of wiring stays in series with the input, 5 ohm of it on LNA_IN, which runs on metal3 to the bank and
along the bank's input bus. It costs about 0.65 dB of noise figure at tt_1v20_27c against the capacitance-only
netlist, and 0.55 dB to 0.71 dB over the five corners. Every row of the sparam and noise benches still holds on the
netlist with wire resistance at the five locked corners (`make rc-check`, in the document Drawn core). The
function, power and trim benches were not run on it. The cure is to carry LNA_IN and G on TopMetal1 over the bank, whose sheet resistance is a fifth of metal3's,
which means redrawing the bank's buses. It is not done in this issue.
