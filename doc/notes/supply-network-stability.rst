Instability through the shared ground wire
==========================================

With VDD fed through 1 nH and 0.1 ohm and VSS returned through 0.5 nH and 0.1 ohm, the amplifier is not
stable when Ls returns to VSS. With Rq at 60 ohm and Ls cut to 0.6 nH so that the wire completes the 1.1 nH of
degeneration, K falls to -0.37 at ff_1v32_m40c (S11 -1.6 dB, S22 -3.7 dB). A damped 20 pF decoupling capacitor
in the core only raises it to -0.10. These figures come from `signoff sim` of the sparam_package bench with LSGND
tied to the VSS pin, a scratch copy of the deck outside the repository, at ff_1v32_m40c on 24 December 2026.

Cause
-----

Stage 2's 7 mA returns through the same wire as the degeneration, so the output current develops a voltage in the
input loop. The feedback path raises S12 by about 50 dB, and the supply wires alone leave K above 3.

Fix
---

Ls returns on its own pin of kowtrim_lna, LSGND, outside the drawn core. Its 0.5 nH and 0.1 ohm bond wire is
part of the degeneration, so the lumped Ls is 0.6 nH, and every bench draws that wire. The core also holds 20 pF
of decoupling in series with 10 ohm (supply_decap), which keeps the Q of the supply loop at 0.87 and improves S22
at the slow corners by about 2 dB. The sparam_package bench then gives K of at least 2.4 and S21 of at least
12.5 dB at the five corners on the schematic, in the `signoff sim` run of all benches at the five corners on
24 December 2026. On the extracted core, the sign-off run of the README gives K of at least 1.49, at ff_1v32_m40c,
and S21 of at least 12.84 dB through the bond wires.

With the bank of unit cells the lumped Ls became 0.5 nH, so the wire completes 1.0 nH (note Unit cells that
loaded the input).
