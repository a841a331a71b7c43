# Sampler preset charge

The first sampler preset phase with a pulse from a chain of five inverters and a NAND on start. Every comparison toggled the chain on both edges of start, and the sampler drew 165 fC in a 64 LSB comparison, a third of the total.

The preset is now the clock edge that start makes through the clock gate. Both taps are high in the reset pattern, so that edge loads phase with 1 and no reset pulse is needed. The sampler charge fell to about 115 fC, which raised the energy ratio by about one.

The clock gate and flop have since been replaced by an arbiter on the two taps (see the note Phase read wrong at the ff, 85 C, 1.08 V crossing). It needs no preset either. Its latch keeps the decision of the previous comparison until the first lap of the next one decides again, and phase is read only when the lap limit fired.
