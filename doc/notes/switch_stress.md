# Sampling switch stress and hold droop

## Gate-drain voltage at the start of track

The boosted gate follows the source side (vin + vdd) within a few hundred picoseconds of the track edge, while the top plate still holds the previous sample. For a large step between samples the sampling device sees vdd plus most of the step from gate to drain until the array has charged. The switch bench steps each input by about 1 V and reads the largest device voltage over the whole run.

| corner | max_device_v (V) | limit (V) |
|---|---|---|
| tt | 1.78 | 1.65 |
| slow_cold | 1.69 | 1.65 |
| fast_hot | 1.86 | 1.65 |

The protective devices of the boost loop stay below 1.55 V at tt. Only the main switch exceeds the limit. A fix is still open. Candidates are a slower gate rise (a weaker pass PMOS) so the top plate follows the input during turn-on, or a top-plate reset towards the common mode before track.

## Hold droop at fast_hot

With one input at 0 V and the other at 1 V, the lifted top plates leak through the main switch on one side and through the dummy on the other. The dummy cancels most of the common part, but the remaining differential droop over 937.5 ns is 0.49 LSB at fast_hot against a budget of 0.25 LSB (0.008 LSB at tt). The switch is 2 um wide, twice the width that tracking needs at tt, so we expect to halve the droop by a narrower or longer device once slow_cold settling has been checked.
