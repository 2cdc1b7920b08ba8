# kowtrim_lna

kowtrim_lna is a trimmed 1.8 GHz low-noise amplifier hard macro for the receive front end of an IHP SG13G2
transceiver at 1.2 V. An inductively degenerated cascode drives an LC tank, and a common-source stage drives the
50 ohm output. Two 4-bit trims are set through pins. A capacitor bank in series with the gate moves the input
resonance, and a current DAC in the bias mirror sets the drain current, so a receiver team can correct process
spread by writing codes instead of retuning the amplifier on each spin.

```
RFIN --Lg--+ LNA_IN --[cap_bank C0 + CTRIM]-- G --M1--D1--M2-- TANK --+-- Lload -- VDD
                                              |                       +-- Ct, Rq -- VDD
                                             SRC --Ls-- LSGND         +--[Cc2]-- G3 --M3-- D3 --[Cdc]-- RFOUT
                                                                                  |      Rd to VDD
IREF, EN, ITRIM[3:0] --[bias_dac]-- VB1 --Rb1--> G        VB3 --Rb3--> G3
                                                           VDD --Cdec 20 pF--Rdec 10 ohm-- VSS
```

Lg, Ls and Lload are lumped models outside the core (Q of 10, 15 and 8 at 1.8 GHz). Ls returns on its own pin
LSGND, whose 0.5 nH bond wire completes the 1.1 nH of degeneration, so that stage 2's current does not flow in the
input loop. Every bench draws that wire.

## Results at typical

These figures come from the full `signoff run signoff/kowtrim_lna.toml` made by `.ci/run` on 23 December 2026,
at tt_1v20_27c with both trims at their reset code 1000, on the schematic with estimated wire loads. The core is not
drawn yet, so no figure is from an extracted layout.

| Figure | Typical | Worst over the four corners | Limit |
|---|---|---|---|
| S21 at 1.8 GHz | 15.11 dB | 12.87 dB (ss_1v08_85c) | at least 10 dB |
| Transient gain, -30 dBm tone at 1.8 GHz | 15.07 dB | 12.83 dB (ss_1v08_85c) | at least 10 dB |
| Noise figure at 1.8 GHz | 2.27 dB | 3.14 dB (ss_1v08_85c) | at most 4.5 dB (3.5 dB at typical, stretch) |
| S11 at 1.8 GHz, reset codes | -39.2 dB | -23.2 dB (ss_1v08_m40c) | at most -8 dB |
| S11 at 1.8 GHz, after trim | -39.2 dB | -29.6 dB (ff_1v32_m40c) | at most -8 dB |
| Input resonance after trim | +0.02% | +0.25% (ss_1v08_m40c) | within ±1% of 1.8 GHz |
| Least Rollett K, 0.1 to 10 GHz, nine trim codes | 514 | 514 (tt_1v20_27c) | above 1 |
| Greatest abs(Delta), 0.1 to 10 GHz | 0.951 | 0.958 (ss_1v08_85c) | below 1 |
| Supply current after trim, 16 mismatch samples | -0.49% to +1.00% | -1.55% (ss_1v08_m40c) | within ±5% of 13.3 mA |
| Power, enabled | 15.9 mW | | at most 23 mW |
| Start-up from EN | 496 ns | 627 ns (ss_1v08_m40c) | at most 1 us |
| IIP3 (model) | not measured | | at least -10 dBm |

S22 at typical is -12.2 dB and the input resonance at the reset codes is at 1800 MHz. IIP3 and the agreement of the
model with the transistors are not measured, because the behavioural model is not built yet.

## Commands

You need the sign-off command `signoff` on your PATH, with ngspice, xschem, Python 3 and the IHP SG13G2 kit under
`$PDK_ROOT`. The project does not contain signoff, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN
means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages, netlists the schematics and runs every bench at tt_1v20_27c, then prints the table of rows |
| `make test` | installs the Python packages, netlists the schematics, runs pytest and the whole `signoff run`, then prints signoff/pending |

`.ci/run` installs the system packages that these use and calls `make test` on a clean build folder. In the run
named above, `make test`, which holds the whole `signoff run`, took between 52 s and 72 s of wall time in four
clean-clone runs of .ci/run on 23 December 2026, on a machine with 8 cores. All four gave the same figures.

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
| ITRIM[3:0] | input | bias current code, reset 1000, I = Iunit (24 + code) |

With EN low the bias lines are pulled to VSS. The trim pins are static and may change while enabled. Every bench
drives EN and the trim pins from 1 kohm with 100 ps edges.

The macro is stable with VDD fed through 1 nH and 0.1 ohm and VSS returned through 0.5 nH and 0.1 ohm, with no
decoupling beyond its own 20 pF in series with 10 ohm. The sparam_package bench holds that network.

## Sources

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics: lna_stage1, cap_bank, bias_dac, lna_stage2 |
| cells/bias_dac_sch.py | generator of bias_dac.sch from its device table, which writes the schematic that is committed |
| spice/ | lna_core (the four leaves and the estimated wire loads) and kowtrim_lna (the core with the lumped inductors) |
| benches/ | ngspice decks for function, sparam, noise, power and trim, and the S-parameter post script |
| kowtrim/ | Python measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their Touchstone cases and the planted fault |
| doc/ | the design review table and notes on each design failure |

## Status

This is a first cut on the schematic. The trim bench searches the codes in ngspice and stands in for the Python
trim procedure. The behavioural model, the trim procedure, the drawn core, the datasheet and two of the planted
faults are not built yet. signoff/pending lists each open item with its reason.

No package named in the plan was missing from the registries, so no substitute is used.
