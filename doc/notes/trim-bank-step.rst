Trim one code off next to the bank's MSB step
=============================================

In `signoff sim signoff/kowtrim_lna.toml trim --corner tt_1v20_27c --samples 0`, run on 24 December 2026 at 03:35
UTC on the extracted core of the first drawing, the match step chose CTRIM 7 and left the input resonance 0.48%
below 1.8 GHz, where code 6 put it 0.42% above.

Cause
-----

The first bank had one switch, one rhigh DC return and one rhigh gate feed per bit. The returns and feeds loaded
the LSB's node as much as the MSB's, and the multi-finger switches of the upper bits shared their drains, so the
bits' parasitics did not scale with their weights. From CTRIM 7 to 8 the resonance rose by 0.9 MHz, where the
procedure's law of one equal unit a code expected a fall of about 14 MHz. A parasitics bench on the schematic,
removed with that bank, found the elements: plain returns, plain gate feeds and small drains each lengthened the
MSB step. A drawn trial with resistors widened by bit weight made the bank monotonic but moved the reset resonance
to 1761 MHz and the noise figure at tt_1v20_27c to 2.35 dB.

A first repair fitted a table of each code's departure from the even law to the extracted core at tt_1v20_27c.
It chose the nearest code at all five corners, but it held only for that one drawing, and on held-out cases with
equal steps it picked one code off in 3 of 16.

Fix
---

The bank is now built of 15 identical unit cells, each with its own MIM unit, 4 um single-finger switch, DC
return and gate feed, the bit of weight 2^k being 2^k cells of the common-centroid array (note Unit cells that
loaded the input). The table and its generator are gone. The match step counts the cell's on and off values and
the off cells' shunt at G from the drawn cell's extracted capacitances, and fits only the unit and the gate.

The bank bench prints the resonance at all 16 codes. In its run at the five corners on 24 December 2026
(`signoff sim ... bank --out build/sp12`), the least fall between adjacent codes is 6.75 MHz at ss_1v08_m40c and
the row bank_least_step holds it at 2 MHz or more. The trim bench chose CTRIM 7 to 9 at the five corners in the
same run and left the resonance within -0.28% to +0.22% of 1.8 GHz.
