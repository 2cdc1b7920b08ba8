# kowtrim_lna

kowtrim_lna is a trimmed 1.8 GHz low-noise amplifier hard macro for the receive front end of an IHP SG13G2
transceiver at 1.2 V. An inductively degenerated cascode drives an LC tank, and a common-source stage drives the
50 ohm output. Two 4-bit trims are set through pins. A capacitor bank in series with the gate moves the input
resonance, and a current DAC in the bias mirror sets the drain current, so a receiver team can correct process
spread by writing codes instead of retuning the amplifier on each spin. The bias holds a replica of each stage's
transistor at that transistor's own drain voltage, through a comparator that servos the replica's drop across an
rsil load to the DAC current's drop across a matched rsil reference, so a code written once on the tester holds
over supply and temperature.

```
RFIN --Lg--+ LNA_IN --[cap_bank: C0, 15 cells]-- G --M1--D1--M2-- TANK --+-- Lload -- VDD
                     CTRIM[3:0]                  |                       +-- Ct, Rq -- VDD
                                                SRC --Ls-- LSGND         +--[Cc2]-- G3 --M3-- D3 --[Cdc]-- RFOUT
                                                                                     |      Rd to VDD
IREF, EN, ITRIM[3:0] --[bias_dac]-- VB1 --Rb1--> G           VB3 --Rb3--> G3
                                                              VDD --Cdec 20 pF--Rdec 10 ohm-- VSS
```

Lg, Ls and Lload are lumped models outside the core (11.62 nH, 0.5 nH and 5 nH, with Q of 10, 15 and 8 at
1.8 GHz). Ls returns on its own pin LSGND, whose 0.5 nH bond wire completes the 1.0 nH of degeneration, so that
stage 2's current does not flow in the input loop. Every bench draws that wire.

The bank holds 12 fixed MIM units of 110 fF and 15 identical unit cells, the CTRIM bit of weight 2^k being 2^k
cells. A cell is one MIM unit with its own 4 um single-finger switch, DC return and gate feed, so every part of the
bank scales with the code and the input resonance falls at every step of the code.

## Results

These figures come from the full `signoff run signoff/kowtrim_lna.toml` of 25 December 2026 that ended at 00:28 UTC,
made by `make signoff` on the extracted core: Magic drew lna_core from layout/, and signoff extracted it with its
wiring capacitance and simulated that netlist with the lumped inductors of spice/kowtrim_lna.spice. IIP3 and the
model's S21 come from the behavioural model, whose coefficients the model bench fits to sweeps of that extracted
core at each corner. The held bias row comes from `signoff sim signoff/kowtrim_lna.toml bias_held` at the five
corners with 16 mismatch samples, which ended at 00:33 UTC, because that sign-off run drew the row's samples at
tt_1v20_27c only. Typical is tt_1v20_27c with both trims at their reset code 1000. The worst column is over the
five locked corners, ss_1v08_m40c_bcs among them. The datasheet (doc/datasheet.rst) gives every corner, the curves,
the views and the trim procedure for the tester.

| Figure | Typical | Worst over the five corners | Limit |
|---|---|---|---|
| S21 at 1.8 GHz | 16.07 dB | 12.80 dB (ss_1v08_m40c_bcs) | at least 10 dB |
| Transient gain, -30 dBm tone at 1.8 GHz | 16.03 dB | 12.77 dB (ss_1v08_m40c_bcs) | at least 10 dB |
| Noise figure at 1.8 GHz | 2.20 dB | 3.01 dB (ss_1v08_85c) | at most 4.5 dB (3.5 dB at typical, stretch) |
| S11 at 1.8 GHz, reset codes | -25.1 dB | -21.6 dB (ss_1v08_m40c_bcs) | at most -8 dB |
| S11 at 1.8 GHz, after trim | -25.1 dB | -21.9 dB (ss_1v08_m40c_bcs) | at most -8 dB |
| Input resonance after trim | -0.27% | +0.31% (ss_1v08_85c) | within ±1% of 1.8 GHz (project row) |
| Least fall of the input resonance from one CTRIM code to the next | 7.15 MHz | 6.77 MHz (ss_1v08_m40c) | at least 2 MHz (project row) |
| Least Rollett K, 0.1 to 10 GHz, nine trim codes | 239 | 239 (tt_1v20_27c) | above 1 |
| Greatest abs(Delta), 0.1 to 10 GHz | 0.950 | 0.967 (ss_1v08_m40c_bcs) | below 1 |
| Least K through the bond wires | 1.71 | 1.29 (ff_1v32_m40c) | above 1 (project row) |
| Greatest abs(Delta) through the bond wires | 0.951 | 0.967 (ss_1v08_m40c_bcs) | below 1 (project row) |
| S21 through the bond wires | 16.01 dB | 13.06 dB (ss_1v08_m40c_bcs) | at least 10 dB (project row) |
| Supply current of every operating point at the reset codes | 13.33 mA | 13.16 mA (ss_1v08_m40c_bcs) | above 6.65 mA (project rows) |
| Supply current after a trim at the corner's own supply and temperature, 16 mismatch samples | -2.18% to +2.03% | -2.18% (tt_1v20_27c sample 9) | within ±5% of 13.3 mA |
| Supply current with the code of a trim at 1.2 V and 27 C held, 16 mismatch samples | -1.98% to +2.23% | -3.15% (ss_1v08_m40c sample 9) | within ±5% of 13.3 mA (project row) |
| Least phase margin of the two bias loops, ITRIM 0, 8 and 15 | 94.9° | 88.4° (ff_1v32_m40c) | at least 45° (project rows) |
| Power, enabled | 16.00 mW | | at most 23 mW |
| Start-up from EN | 597 ns | 691 ns (ss_1v08_m40c) | at most 1 us |
| Supply current with EN low | 0.024 uA | 0.036 uA (ss_1v08_85c) | at most 1 uA (project row) |
| IIP3, tones at 1.8 and 1.805 GHz (model) | -6.36 dBm | -7.29 dBm (ss_1v08_m40c) | at least -10 dBm (-5 dBm stretch) |
| Model S21 against the transistors | 0.15 dB | 0.16 dB (ff_1v32_m40c) | at most 0.5 dB |

S22 at typical is -11.3 dB, S12 at 1.8 GHz is -73.2 dB with an ideal supply and -30.7 dB through the bond wires,
and the input resonance at the reset codes is at 1795 MHz. The trim chose ITRIM 8 and CTRIM 7 to 9 at the five
corners. The stretch goal for IIP3 is missed at every corner, by 0.28 dB at ss_1v08_m40c_bcs and by 2.29 dB at
ss_1v08_m40c, because stage 2 sets the linearity. The two-tone check of the model is in the document Behavioural
model.

Against the sign-off of the replica bias (run of 24 December 2026 that ended at 09:32 UTC), the worst S21 rose from
12.44 to 12.80 dB, the worst noise figure fell from 3.04 to 3.01 dB and the least K through the bond wires rose from
1.24 to 1.29, because every corner now draws close to 13.3 mA at the reset codes. The worst IIP3 fell from -6.99 to
-7.29 dBm at ss_1v08_m40c, where stage 1 now has 0.5 dB more gain ahead of stage 2. The note Held bias followed the
supply gives the fault that the servoed bias mends.

The schematics alone, without the drawn core's wiring, put the input resonance well above 1.8 GHz, so the trim
codes and the match are judged on the extracted core only. The extraction that signoff makes by default, and that
these rows judge, holds wiring capacitance but no wire resistance. `make rc-check` runs the sparam and noise benches
on the core extracted with wire resistance as well, and solves its input nets for their series resistance: 1.27 ohm
at the reset code. Its run of 25 December 2026 that ended at 00:47 UTC put the noise figure 0.02 dB to 0.11 dB above
the capacitance-only figure at every corner, S11 at -23 dB or lower and the supply current 3.2% to 4.3% higher
(document Drawn core, section Extraction).

## Commands

You need the sign-off command `signoff` on your PATH, with ngspice, xschem, Magic, Netgen, KLayout, Python 3 and the
IHP SG13G2 kit under `$PDK_ROOT`. The project does not contain signoff, and only its last line SIGNOFF PASS means
signed off. SIGNOFF OPEN means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages, netlists the schematics, draws the core and runs every bench at tt_1v20_27c on the extracted core, then prints the table of rows |
| `make test` | installs the Python packages, netlists the schematics, draws the core, runs pytest, both sign-off configurations and the typical views' check, then prints signoff/pending |

`.ci/run` installs the system packages that these use and calls `make test` on a clean build folder. `make test`
runs pytest, then `signoff run signoff/lna_core.toml` (DRC, LVS, extraction, the core's S21 row and the bank fault)
and `signoff run signoff/kowtrim_lna.toml` (every row of the specification and the project's rows on the extracted
core, and the CTRIM and Rq faults), and then `make views-check`, which writes the typical views and reads them back
against that sign-off's S21 and noise figure. The sign-off run named above took 30.0 minutes of wall time for both
configurations on 8 cores, with nothing else running. A clean-clone run of .ci/run with an empty HOME, on commit
df811c0 on a machine with 8 cores, ended on 25 December 2026 at 03:49 UTC after 31.6 minutes in all, of which
`make test` took 1892 s, above the 30 minutes that CI aims at. The clean-clone run recorded before the held bias
and bias loop benches, on commit b8b77da, took 1235 s for `make test`. It gave SIGNOFF PASS on both configurations, with
every figure equal to those of the two runs named above, and passed the typical views' check.

These targets run outside CI, each into its own folder under build/:

| Command | What it does | Written up in |
|---|---|---|
| `make layout` | draws build/layout/lna_core.gds from layout/ | Drawn core |
| `make doc/layout.png` | draws the plot of the core | Drawn core |
| `make crossings` | the shortest bench of each block at the five crossings of the ranges | Crossings of the ranges |
| `make held-crossings` | the held bias bench, 16 samples, at fast, 1.32 V, 85 C and fast, 1.08 V, -40 C | Crossings of the ranges, section Held bias |
| `make bias-decks` | the bias_dac block decks at the five locked corners, on the schematic | the bias_dac notes |
| `make trim64` | the trim over 64 mismatch samples at ss_1v08_m40c and ff_1v32_m40c | ITRIM range over 64 mismatch samples |
| `make rc-check` | sparam and noise on the core extracted with wire resistance, at the five locked corners, and the series resistance of its input nets | Drawn core, sections Extraction and Input wiring |
| `make two-tone` | the model bench beside a two-tone transient of the transistors, at the five locked corners | Behavioural model |
| `make datasheet` | the datasheet's curves at the five locked corners, then every plot from the last sign-off and two-tone runs | Datasheet |
| `make views` | Touchstone views with noise parameters at the reset and trimmed codes of each locked corner, into build/views | Datasheet, section Views |
| `make views-check` | the typical views against the last sign-off's S21 and noise figure, also part of `make test` | Datasheet, section Views |
| `make p1db` | the input 1 dB compression point from single-tone transients at the five locked corners | Datasheet, section Compression and isolation |

## Drawn core

lna_core is drawn by the Magic Tcl scripts under layout/, one a block, and `make layout` builds it. The document
Drawn core describes the matching (the bank's common-centroid array with dummies, the interdigitated bias units) and the
placement, and holds the plot.

The specification asks that every N+ area outside a well lies within 20 um of a substrate tie (LU.b) and that wide
lines keep the kit's wide-line spacing. These rules are in the kit's KLayout DRC deck, which signoff's drc runs on
the drawn core, so the project leaves both checks to signoff and writes no rule-checking script of its own, because a
second copy of the kit's rules would be a second place for them to be wrong. signoff does not run the density and antenna
rules on this cell, and says so in its notes.

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | RF input, 50 ohm, DC at VSS through the source |
| RFOUT | output | RF output, 50 ohm, AC coupled |
| VDD, VSS | supply | 1.08 to 1.32 V |
| LSGND | ground | return of Ls, bonded to the board's ground on its own wire of 0.5 nH |
| IREF | input | bias reference, 50 uA into the pin |
| EN | input | enable, active high, CMOS levels on VDD |
| CTRIM[3:0] | input | input capacitor code, reset 1000, a higher code lowers the resonance |
| ITRIM[3:0] | input | bias current code, reset 1000, the bias current is IREF (12 + code) / 20, IREF at the reset code |

With EN low the bias lines are pulled to VSS. The trim pins are static and may change while enabled. Every bench
drives EN and the trim pins from 1 kohm with 100 ps edges.

The macro is stable with VDD fed through 1 nH and 0.1 ohm and VSS returned through 0.5 nH and 0.1 ohm, with no
decoupling beyond its own 20 pF in series with 10 ohm. The sparam_package bench holds that network. This network
keeps the macro stable and holds its gain, but not its input match: through it, S11 at the reset codes is -7.6 dB at
ss_1v08_m40c and -7.3 dB at ff_1v32_m40c in the sign-off run, above the -8 dB limit, and no CTRIM code restores it.

## Sources

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics: lna_stage1, cap_bank, bias_dac, lna_stage2, supply_decap |
| cells/bias_dac_sch.py, cells/cap_bank_sch.py | generators of bias_dac.sch from its device table and of cap_bank.sch from its unit cell, which write the schematics that are committed |
| spice/ | lna_core (the five leaves) and kowtrim_lna (the core with the lumped inductors and the LSGND wire) |
| layout/ | Magic Tcl scripts of the drawn core, one a block, lna_core.tcl over them, draw.tcl with the drawing helpers that they share, the plot script and the solver of the input nets' series resistance |
| benches/ | ngspice decks for function, sparam, sparam_package, noise, power, shutdown, bank, two_tone and curves, the model, trim (with its held bias mode), bias loop, views and P1dB command benches, the bias_dac block decks, the pin drivers and the post scripts |
| sweeps/ | configurations of the runs outside CI: crossings, held bias at two crossings, bias_dac decks, trim64, rc-check, two-tone, datasheet curves, views, P1dB |
| kowtrim/ | Python code: S-parameter measurements, a reader of headed number tables, the behavioural model, the two-tone measurement, the trim procedure (`python3 -m kowtrim.trim`), the noise-parameter fit and the views' writer (`python3 -m kowtrim.views`), the compression point's measurement, the bias loops' opening and phase margin, and an ngspice runner for the command benches |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their Touchstone and sweep cases and the planted faults |
| doc/ | the datasheet and its plots with their script, the behavioural model, the design review table, the drawn core, the crossings and notes on each design failure |

## Status

The core is drawn, passes DRC and LVS, and every row of the specification and every project row is met on the
extracted core at the five locked corners, IIP3, the model's agreement, the supply current with the tester's
code held and the bias loops' phase margin among them. Both configurations end
SIGNOFF PASS, and both planted faults of the circuit (the CTRIM bit reversal and Rq ten times too large) and the
layout fault (one MSB cell on the LSB line) are caught. The stretch goal for IIP3 is missed. signoff/pending holds
no open item.

No package named in the plan was missing from the registries, so no substitute is used.
