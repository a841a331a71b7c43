# Switch dummy fault not caught at 0.65 V

## Failure

The planted fault switch_dummy (each sampling switch's always-off dummy tied to its own input instead of the other one) is no longer caught by the droop row. In the clean-clone CI run at commit af15a3b the switch bench read a droop of 0.243 LSB at fast_hot for the switch as designed, and 0.223 LSB under the fault, against the row's 0.25 LSB. The same bench read 0.235 LSB as designed, and the fault over 0.25 LSB, with the comparator at 0.75 V.

## Cause

In the droop frame one input is at 0 V and the other at 1 V, and after the lift the plates sit at 0.156 V and 1.156 V (0.25 V and 1.25 V before). An off switch leaks only towards a terminal near 0 V, where its gate-source voltage is zero. As designed, plate p leaks into its own input through its switch across 0.156 V, and plate n leaks into the same 0 V input through its dummy across 1.156 V, so the differential droop is the difference of the two leakages, which drain-induced barrier lowering makes large. Under the fault plate p leaks through both devices across 0.156 V and plate n not at all, so the droop is twice the leakage at 0.156 V. The lower common mode shrank that leakage more than the difference, and the fault now droops less than the design at this input.

## Status

Not fixed. The fault stays in signoff/pending. The dummy no longer makes the hold leakage common mode at the range end, and the droop as designed has 0.007 LSB of margin at fast_hot and at ff, 85 C, 1.08 V (crossings record). A switch with less drain-induced leakage (a longer channel, within the tracking budget at slow_cold) would restore the design's margin, but not the fault's signature: under the fault the droop is twice one device's leakage across 0.156 V, and a switch that leaks less gives less of it, so at this input the droop row cannot tell the fault from the design for any switch that leaks no more than this one. This follows from the cause above and was not simulated. The dummy's cancellation works where both plates sit near the same voltage above the 0 V input, as they do near balance late in a conversion; the droop row holds the plates at their lifted levels for the whole hold. Neither a longer switch nor a droop case near balance was run.
