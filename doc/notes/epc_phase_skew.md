# Phase read wrong at the ff, 85 C, 1.08 V crossing

At the crossing (`signoff sim signoff/dev_ring.toml comparator_energy --corner fast_hot --at vdd=1.08`) the -0.5 LSB slot halted with phase high, so its bit was 1. The +0.5 LSB slot and all slots at tt, slow_cold and fast_hot read right.

A scratch run of the same netlist under the crossing's header, with the taps and the flop clock saved, shows that tap_x was low at every one of the 25 rising tap_y edges of the -0.5 LSB slot, yet phase ended high. Near balance the two taps switch within 8 to 30 ps of each other, and the drift that 0.5 LSB builds up over 24 laps at this crossing is of the same size. The flop clock passes a NAND and an inverter after tap_y, while tap_x reaches the master pass gate directly, so the flop samples tap_x late, after the edge that follows the tap_y rise. This skew acts as an offset of the phase decision.

We tried sampling level (tap_x after two inverters) instead of tap_x. fast_hot then read every bit right, but at the crossing the +0.5 LSB slot read 0, because level drives the 5 fF output wire and now lags the clock. That change was not kept.

We then fed tap_x through a copy of the clock gate and clock inverter, with dummy gates giving it the loads of clock and clockb. fast_hot read every bit right, and at the crossing the +0.5 LSB slot again read 0 (scratch runs of the netlist under the headers that signoff writes). The drift left by 0.5 LSB at the crossing is within about 10 ps of the skew that remains, so matching the paths by copying gates is not enough. That change was not kept either.

The flop has since been replaced by an arbiter of two cross-coupled NANDs on the taps, followed by an SR latch (see the Sampler section of the note Edge-pursuit comparator ring). Both taps enter identical gates with identical loads, so no path is longer than the other by construction. With the ring of that time (G3), both 0.5 LSB slots read right at the crossing, at tt and at fast_hot in scratch runs of the netlist under the headers that signoff writes (attempt H1). With the present ring, every bit read right at tt, slow_cold, fast_hot and the crossing in `signoff sim signoff/dev_ring.toml comparator_energy`.

The arbiter also draws less than the flop, because no clock node switches each lap. At the crossing e fell from 78.8 fJ to 72.3 fJ with the same ring.
