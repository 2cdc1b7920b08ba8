Unit cells that loaded the input
================================

The first drawing of the bank of unit cells put every cell's switch, return and gate feed in a band under the
array, with 6 C0 units and a 6 um switch in each cell. Each bit node ran down a metal3 line in its column's
channel and along a metal2 track to its switch. The bank was monotonic, with a least step of 8.8 MHz at
tt_1v20_27c, but the amplifier lost gain and noise figure. With Lg set again for the reset code at 1.8 GHz,
`signoff sim signoff/kowtrim_lna.toml sparam noise --corner tt_1v20_27c --samples 0` on 24 December 2026 gave
S21 of 15.29 dB against 16.07 dB and a noise figure of 2.40 dB against 2.21 dB on the bank it replaced.

Cause
-----

The extracted netlist put 12 to 20 fF of wiring on each bit node, most of it in the bit line and its track, so
each off cell hung a shunt of about 15 fF on G. With only 6 fixed units, the on cells' switches also carried a
larger share of the input current. Scratch copies of that netlist, kept outside the repository, showed the rest:
each rhigh adds its own capacitance, a longer resistor cost more than its lower loss saved, and at 12 fixed units
the noise figure fell to 2.23 dB.

Fix
---

Each cell's switch and return now sit under its own plate, so the bit node is a via stack from the plate to the
switch's drain. The cell's source reaches an LNA_IN landing in its channel on metal4, and a TopMetal2 plane over
the active units joins every landing. Only the 200 kohm gate feeds stay in the band, where their wiring loads no
signal node. C0 is back at 12 units. The extracted bit node now carries 10.3 to 11.2 fF, 3.4 fF of it to VSS.

Lg then came down to 10.9 nH, which leaves less loss at the input, and with 7 um switches and Ls cut from
0.6 nH to 0.5 nH to raise the gain, K through the bond wires fell to 0.96 at ff_1v32_m40c in the same kind of
run. Single 4 um fingers carry less junction capacitance at the input and need a larger Lg, 11.62 nH, so they
restore K above 1 while the 0.5 nH of Ls gives back the gain. In the runs of all benches at the five corners
on 24 December 2026 (`signoff sim ... --out build/sp12`), S21 is 16.09 dB at tt_1v20_27c and 12.44 dB at worst,
the noise figure 2.20 dB at tt_1v20_27c and 3.04 dB at worst, and the least K through the bond wires 1.24 at
ff_1v32_m40c, against 1.49 before. Every corner trims to CTRIM 7 to 9.
