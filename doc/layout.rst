Drawn core
==========

lna_core is drawn by Magic from one Tcl script a block under layout/. layout/lna_core.tcl sources the five block
scripts, places the blocks and wires them, and writes build/layout/lna_core.gds. Every script sources
layout/draw.tcl, which holds the small drawing helpers that they share (boxes on the 5 nm grid, via stacks, placing
a device from the kit's generator, port labels, saving a block). It draws no device itself. `make layout` runs it, and
`make doc/layout.png` draws the plot below with layout/plot.py. Neither the GDS nor the extraction is committed.
The run of `make layout` on 25 December 2026 gave a core of 434.8 um by 233.3 um, a bank of 168.6 um by 141.1 um and
a bias DAC of 113.1 um by 123.0 um.

.. image:: layout.png

Blocks
------

lna_stage1
  M1 is one device of 64 fingers of 5 um at 0.13 um from the kit's generator, with its gate contacted in a row
  above and a row below. A metal3 strap runs over each gate row with a via2 cut at every finger, and the two straps
  are joined at both ends of M1. The upper strap rises along its whole length through metal4 and metal5 to
  TopMetal1, in via arrays at a pitch of four fingers, and G enters on TopMetal1 at the stage's left edge. The
  metal2 spine joins Rb1 to the rows. M2, of 32 fingers, sits beside M1 and the M1 drains join the M2 sources on
  metal3. The M1 sources gather on metal3 and go down on metal4 to the SRC tab, where Ls connects. The D1 and SRC
  straps keep 0.6 um from G's straps. Rq and Ct sit beside M2 and TANK leaves at the right edge on TopMetal1.

lna_stage2
  M3 has 30 fingers of 5 um. Cc2 takes TANK on its bottom plate, Cdc and Rd sit above M3, and RFOUT leaves at the
  right edge of the core on TopMetal1.

cap_bank
  The bank is a common-centroid array of equal 110 fF MIM units, three active rows of nine, with a ring of dummy
  units around it whose plates are shorted to VSS. Twelve active units are C0. The other fifteen are unit cells,
  the bit of weight 2^k being 2^k cells, and each cell faces a cell of its own bit through the centre, with the
  single LSB cell in the centre. A cell's 4 um switch and its 18 kohm return lie under its own plate, so the bit
  node is a via stack from the plate's Metal5 to the switch's drain, and the cell's source reaches an LNA_IN
  landing in the channel left of its column on metal4. Every active unit has such a landing, a C0 unit on a Metal5
  stub from its plate, and a TopMetal2 plane over the active units joins the landings into LNA_IN. The plane faces
  G's top plates, which only adds to the bank's fixed part, and stays under 30 um across. Each cell's 200 kohm gate
  feed stands in a band under the array, joined to its switch by a gate line down the channel and a metal2 track,
  and drops to its bit's CTRIM bus. G leaves the middle row through a TopVia2 array over the last active plate,
  crosses the dummy column on TopMetal2, since the dummies' TopMetal1 is VSS, and comes down through a second
  array to its port on TopMetal1 at the right edge. The schematic is typed out by cells/cap_bank_sch.py.

bias_dac
  The DAC units with the comparators' sinks, the comparators with the cascode bias mirror, and the replicas MR1,
  MR2 and MR3 are rows of equal unit devices, interdigitated so that each device's units are spread symmetrically
  about the array's centre, with a dummy at each end of every row and dummies filling the unused places. The
  replicas are whole 5 um fingers at 0.13 um, as M1 and M3 are drawn, and stand first in the bottom row, next to
  the spines and the VSS pin, each with a column of via2 cuts to VSS, since a drop at their sources would move VB1
  and VB3 one for one. The rsil pieces of RR, RS, RDA and RDB lie along the top of the block, one above another
  about a common centre, RR and RS in common centroid, with a dummy piece at each end. The comparators' sources
  reach VRT, X1 and X3T on spines of their own that carry no DAC or replica current, from the terminals of RR3,
  RS1 and RDA.

supply_decap
  Four 5 pF MIM units with Rdec in series, near stage 2 between the VDD and VSS straps.

Placement and wiring
--------------------

The bank is at the left edge, so LNA_IN enters on the left on TopMetal2 and G runs straight into stage 1 on
TopMetal1. The bank is placed with its G port level with stage 1's G entry. A bank whose G sits so high that its
bottom edge would come within 8 um of the core's, where the trim pins leave, raises the stages instead, and the
core grows to hold a bank that reaches above the stages. The stages sit side
by side, aligned on TANK, so TANK stays short, and RFOUT leaves on the right edge, away from RFIN and LNA_IN. The
bias DAC and the decoupling sit under the stages, with a channel between them for VB1, VB3, VDD and the stages'
VSS. VDD and VSS are straps on TopMetal2 along the edges of the core. The trim pins, IREF and EN leave at the bottom
edge.

Input wiring
------------

The whole input current flows along LNA_IN and G, so both run on the top metals with via arrays at every change
of layer. Magic gives one contact area one node, so the arrays along M1's gate rows are drawn as separate boxes,
one a finger or one every four fingers, and meet their metals at each place and not at one point.

The bank gives the core:

- G: a TopMetal1 rectangle at the bank's right edge, 7.1 um tall and 5 um wide, labelled G on metal6, with its
  centre in ::pin(cap_bank.G). The core continues it on TopMetal1, 3 um tall, across the 2 um gap into the
  TopMetal1 entry of stage 1, which is 9.4 um tall.
- LNA_IN: a TopMetal2 rectangle at the bank's left edge, 3 um tall, labelled LNA_IN on metal7, with its centre in
  ::pin(cap_bank.LNA_IN). The core continues it on TopMetal2 to its own LNA_IN port, labelled on metal7 at the
  core's left edge.
- CTRIM3 to CTRIM0 and VSS on metal3 at the bottom edge, and its size in ::size(cap_bank).
- No TopMetal2 within 1 um of the right edge, since the core's VSS trunk runs 1 um right of it from the core's
  bottom edge to the channel under the stages, and the VSS tie runs 3 um to 7 um below the bottom edge. TopMetal2
  that is wider than 5 um and runs beside either of them for more than 50 um keeps 4 um inside the right edge or
  2 um above the bottom edge (TM2.bR).

layout/series_resistance.py solves the resistors of the netlist extracted with wire resistance for the series
resistance of G, of LNA_IN and of each bank bit that the CTRIM code turns on, and prints what it assumes about
where each net's current goes. `make rc-check` runs it on the netlist that its benches simulate.

Checks left to signoff
----------------------

Latch-up (LU.b: every N+ area outside a well within 20 um of a substrate tie) and the wide-line spacing rules are
in the kit's KLayout DRC deck, which signoff's drc runs on the drawn core. The project writes no rule-checking
script of its own for them, because a second copy of the kit's rules would be a second place for them to be wrong.
The scripts give every transistor the generator's guard ring and every row of unit devices a tie strip, and keep
wide ties off the gate rows. The run of `signoff run signoff/lna_core.toml` on 24 December 2026 gave zero DRC
errors and an LVS match, and signoff notes that it did not run the density and antenna rules on this cell.

Extraction
----------

signoff extracts the core with Magic and simulates that netlist in every bench of signoff/kowtrim_lna.toml. The
configuration keeps signoff's default extraction, which is wiring capacitance to substrate and between nets, with
no wire resistance. Wire resistance makes an S-parameter run about ten times slower (a median of 122 s against 12 s
a corner, in the rc-check run below and the sign-off run of the README), and the whole run would no longer fit the
time that CI has.

`make rc-check` runs the sparam and noise benches on the core extracted with wire resistance as well
(sweeps/rc.toml), outside CI, and solves the input nets of that netlist. Its run of 25 December 2026 that ended at
00:47 UTC, in build/rc_check, gave the figures below beside those of the capacitance-only netlist in the sign-off
run of the README. The row of the noise figure at typical is a stretch row of tt_1v20_27c alone. rc-check runs it at
every corner, so its entry at the other corners is no miss.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current at the operating point
     - S21 at 1.8 GHz
     - S11 at 1.8 GHz
     - Noise figure at 1.8 GHz
     - Noise figure, capacitance only
   * - tt_1v20_27c
     - 13.80 mA
     - 16.39 dB
     - -27.1 dB
     - 2.28 dB
     - 2.20 dB
   * - ss_1v08_85c
     - 13.62 mA
     - 14.39 dB
     - -34.0 dB
     - 3.11 dB
     - 3.01 dB
   * - ss_1v08_m40c
     - 13.69 mA
     - 16.92 dB
     - -23.2 dB
     - 1.63 dB
     - 1.56 dB
   * - ff_1v32_m40c
     - 13.96 mA
     - 17.37 dB
     - -23.0 dB
     - 1.56 dB
     - 1.50 dB
   * - ss_1v08_m40c_bcs
     - 13.73 mA
     - 13.97 dB
     - -23.5 dB
     - 1.83 dB
     - 1.80 dB

Wire resistance raises the noise figure by 0.02 dB to 0.11 dB at each corner, within the 0.2 dB that the plan
allows, and leaves S11 at -23 dB or lower. K stays above 96 and abs(Delta) below 0.97. The supply current with wire
resistance is 3.2% to 4.3% above the capacitance-only netlist, as the note Wire resistance in the drawn core
explains, and the tester's trim takes that offset out. In the
same run the solver gives 0.81 ohm on G, 0.31 ohm on LNA_IN and 7.61 ohm in each of the eight cells that CTRIM 8
turns on, which carry 5% of the input current each and so count 0.02 ohm at the input: 1.27 ohm in all, against
13.7 ohm on the first drawing.
