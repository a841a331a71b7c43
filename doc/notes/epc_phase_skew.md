# Phase read wrong at the ff, 85 C, 1.08 V crossing

At the crossing (`signoff sim signoff/dev_ring.toml comparator_energy --corner fast_hot --at vdd=1.08`) the -0.5 LSB slot halted with phase high, so its bit was 1. The +0.5 LSB slot and all slots at tt, slow_cold and fast_hot read right.

A scratch run of the same netlist under the crossing's header, with the taps and the flop clock saved, shows that tap_x was low at every one of the 25 rising tap_y edges of the -0.5 LSB slot, yet phase ended high. Near balance the two taps switch within 8 to 30 ps of each other, and the drift that 0.5 LSB builds up over 24 laps at this crossing is of the same size. The flop clock passes a NAND and an inverter after tap_y, while tap_x reaches the master pass gate directly, so the flop samples tap_x late, after the edge that follows the tap_y rise. This skew acts as an offset of the phase decision.

We tried sampling level (tap_x after two inverters) instead of tap_x. fast_hot then read every bit right, but at the crossing the +0.5 LSB slot read 0, because level drives the 5 fF output wire and now lags the clock. That change was not kept.

We then fed tap_x through a copy of the clock gate and clock inverter, with dummy gates giving it the loads of clock and clockb. fast_hot read every bit right, and at the crossing the +0.5 LSB slot again read 0 (scratch runs of the netlist under the headers that signoff writes). The drift left by 0.5 LSB at the crossing is within about 10 ps of the skew that remains, so matching the paths by copying gates is not enough. That change was not kept either.

Still open: a phase decision with more timing margin at the end of a lap-limited slot, for example sampling the taps further from balance, or a symmetric phase detector whose skew is checked at every corner and the crossing.
