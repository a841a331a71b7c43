# Phase read wrong at the ff, 85 C, 1.08 V crossing

At the crossing (`signoff sim signoff/dev_ring.toml comparator_energy --corner fast_hot --at vdd=1.08`) the -0.5 LSB slot halted with phase high, so its bit was 1. The +0.5 LSB slot and all slots at tt, slow_cold and fast_hot read right.

A scratch run of the same netlist under the crossing's header, with the taps and the flop clock saved, shows that tap_x was low at every one of the 25 rising tap_y edges of the -0.5 LSB slot, yet phase ended high. Near balance the two taps switch within 8 to 30 ps of each other, and the drift that 0.5 LSB builds up over 24 laps at this crossing is of the same size. The flop clock passes a NAND and an inverter after tap_y, while tap_x reaches the master pass gate directly, so the flop samples tap_x late, after the edge that follows the tap_y rise. This skew acts as an offset of the phase decision.

We tried sampling level (tap_x after two inverters) instead of tap_x. fast_hot then read every bit right, but at the crossing the +0.5 LSB slot read 0, because level drives the 5 fF output wire and now lags the clock. That change was not kept.

The fix still open is a phase detector whose data and clock paths are matched in delay and load, for example both taps through identical inverter pairs into the clock gate and the master pass gate, checked at the crossing and at every corner.
