DAC cascode can rest at zero current
====================================

The cascode bias of the DAC takes its current from the PMOS mirror, and the mirror carries current only once the
cascode conducts. With the cascode gate cleared while disabled, a start-up transient at tt_1v20_27c without the
start-up resistor ended with no bias current at all, and only IREF flowed.

Cause
-----

The loop of MCAS, the PMOS diode, MPC and the MC2/MB2 stack has a second stable state at zero current.

Fix
---

RCB (rhigh, about 440 kohm) feeds about 1 uA into the cascode gate from VDD whenever EN is high, through MENC, which
opens it while disabled. Start-up from EN at code 8 now takes 289 ns at tt_1v20_27c and 349 ns at ss_1v08_m40c.
With EN tied high, supply ramps of 1 us and 100 us reach the same current as the operating point at all four
corners.

These figures come from block benches of bias_dac alone, run outside CI while the cell was designed. Their decks were not kept, so the figures can't be reproduced from the repository. In the whole amplifier, start-up from EN takes 496 ns at tt_1v20_27c and 627 ns
at ss_1v08_m40c in the signoff run made by .ci/run on a clean clone on 23 December 2026.
