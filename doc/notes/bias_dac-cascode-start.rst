DAC cascode can rest at zero current
====================================

Superseded. The cascode bias of this note, with its PMOS mirror and RCB, was replaced by a bias fed from IREF with
no loop through MCAS (note Held bias followed the supply). The runs below are of the replaced block.

The cascode bias of the DAC takes its current from the PMOS mirror, and the mirror carries current only once the
cascode conducts. With the cascode gate cleared while disabled, the cell can stay off after EN rises, with only IREF
flowing.

Cause
-----

The loop of MCAS, the PMOS diode, MPC and the MC2 and MB2 stack has a second stable state at zero current.

Fix
---

RCB (rhigh, about 440 kohm) feeds about 1 uA into the cascode gate from VDD whenever EN is high, through MENC, which
opens it while disabled. You can check both ways into the cell with two block decks. The figures below come from
`signoff sim sweeps/bias_dac.toml NAME --corner CORNER --samples 0 --schematic`, run on the schematics at each corner
on 24 December 2026.

bias_dac_ramp ties EN to VDD and ramps the supply from 0 V in 1 us and in 100 us. Two microseconds after either ramp
the current of bias_dac alone equals that after an EN edge on a steady supply to within 0.0001%, at all five
corners, between 0.68 mA and 0.72 mA.

bias_dac_startup starts the whole amplifier from EN and measures the time until the supply current stays within 5%
of its final value, as the function bench does at the reset code. Code 0 starts slowest because it sets the least
current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 8
     - Code 15
   * - tt_1v20_27c
     - 532 ns
     - 499 ns
     - 485 ns
   * - ss_1v08_85c
     - 472 ns
     - 432 ns
     - 415 ns
   * - ss_1v08_m40c
     - 666 ns
     - 623 ns
     - 605 ns
   * - ff_1v32_m40c
     - 609 ns
     - 578 ns
     - 566 ns
   * - ss_1v08_m40c_bcs
     - 491 ns
     - 447 ns
     - 428 ns

The slowest start, 666 ns at ss_1v08_m40c and code 0, leaves 334 ns against the 1 us of the row startup.
