Held bias followed the supply
=============================

A part is trimmed once on the tester, at 1.2 V and 27 C, and keeps its ITRIM code at every supply and temperature.
Held that way, the supply current of the replica bias left ±5% of 13.3 mA. `signoff sim` of the bias_held bench at
the five locked corners with 16 mismatch samples, which ended on 24 December 2026 at 23:41 UTC (build/held_before),
missed the row at 12 of 80 values, from -5.67% at ss_1v08_m40c_bcs to +5.72% at ff_1v32_m40c. The same bench at
the crossings of `make held-crossings`, which ended at 23:43 UTC, gave -6.83% at fast, 1.08 V, -40 C and +7.48% at
fast, 1.32 V, 85 C. At the tester's own point every sample was within ±2.4%.

Cause
-----

At a fixed code the supply current rose by 8% from 1.08 to 1.32 V. The drain of M1 sits a gate-source voltage below
VDD under M2, and the drain of M3 sits Rd's drop below VDD, so both follow the supply. The replicas did not. MR3 was
diode-connected at its gate voltage, MR2 ran in triode under MR1's gate, and the PMOS mirror's outputs saw more
drain voltage than its diode. With a step of 4.4% a code, rounding takes ±2.2% of the ±5%, and the supply alone
moved the current by about ±4%.

Fix
---

Each replica now sits at its own device's drain voltage. MR3 draws its current through 15 times Rd, and MR1 sits
under a finger of M2 whose gate is on VDD, under an rsil load. A common-gate PMOS comparator for each stage holds
the replica's drop at a tap of its rsil load equal to the drop of the DAC's current across a matched rsil reference,
and drives VB1 or VB3. The PMOS mirror is gone, the DAC's switches are 1 um a unit and its cascode is biased from
IREF, so the DAC no longer moves with VDD either. The same bias_held run on the redrawn core, which ended on
25 December 2026 at 00:33 UTC (build/held_after), gave -3.15% to +2.92% at the five corners, and the drift of a
sample from the tester's point to its corner stayed within -1.31% and +1.07%. `make held-crossings`, which ended at
00:38 UTC, gave -2.32% to +2.02% at the two crossings.
