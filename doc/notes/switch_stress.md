# Sampling switch stress and hold droop

## Gate-drain voltage at the start of track

The boosted gate follows the source side (vin + vdd) within a few hundred picoseconds of the track edge, while the top plate still holds the previous sample. For a large step between samples the sampling device sees vdd plus most of the step from gate to drain until the array has charged. The switch bench steps each input by about 1 V and reads the largest device voltage over the whole run.

With the first cut (2 um switch, 1 um input device on the lower plate, 8 um boost capacitor) the switch bench read:

| corner | max_device_v (V) | limit (V) |
|---|---|---|
| tt | 1.78 | 1.65 |
| slow_cold | 1.69 | 1.65 |
| fast_hot | 1.86 | 1.65 |

The protective devices of the boost loop stayed below 1.55 V at tt. Only the main switch exceeded the limit.

## Hold droop at fast_hot

With one input at 0 V and the other at 1 V, the lifted top plates leak through the main switch on one side and through the dummy on the other. Both leaking devices have their source on the 0 V input, but one sees about 0.25 V across it and the other about 1.25 V, so drain-induced barrier lowering leaves a differential part that the dummy cannot cancel. With the 2 um switch it was 0.49 LSB over 937.5 ns at fast_hot, against 0.25 LSB. It scales with the switch width.

## Attempts

Every attempt was run with the switch bench at fast_hot (stress and droop) and, from H on, at slow_cold (tracking), through a scratch copy of the development configuration that pointed at the changed switch. Tracking counts as kept when the error at the end of the 0.9 V step is below 0.9 V·e^-12, which is 0.0028 LSB (settling_lsb). The first cut read 7e-6 LSB at slow_cold.

| | change from the row above (or as stated) | fast_hot max_device_v (V) | fast_hot droop_lsb | slow_cold settling_lsb | slow_cold max_device_v (V) |
|---|---|---|---|---|---|
| A | lower-plate input device 0.3/0.5 um | 1.71 | 0.49 | | |
| B | A with a 1 um switch and dummy | 1.87 | 0.21 | | |
| C | B, input device 0.15/1 um | 1.72 | 0.21 | | |
| D | B, input device 0.15/2 um | 1.68 | 0.21 | | |
| E | D, 12 um boost capacitor | 1.73 | 0.21 | | |
| F | C, 12 um boost capacitor | 1.80 | 0.21 | | |
| G | D, 2 um lower-plate pull-down | 1.654 | 0.21 | | |
| H | D, lower plate released late | 1.56 | 0.21 | 0.042 | 1.51 |
| I | H, input device 0.15/1.5 um | | | 0.035 | 1.56 |
| J | H, input device 0.15/1 um | | | 0.028 | 1.62 |
| K | J, 12 um boost capacitor | | | 0.0020 | 1.70 |
| L | K, 1.2 um switch | | | 0.00016 | 1.66 |
| M | H, 12 um boost capacitor | 1.655 | 0.21 | 0.0025 | 1.59 |
| N | M, 1.1 um switch | 1.62 | 0.235 | 0.00072 | 1.58 |

A weak input device lets the lower plate, and with it the gate, rise no faster than the top plate follows, which removes most of the gate-drain excess (A, C, D). The 1 um switch halves the droop but charges the top plate more slowly, so the gate-drain voltage returns (B).

With the weak input device a second stress appeared in D: at the track edge the gate takes its charge from the boost capacitor while the lower plate already floats, and the plate is pushed 0.37 V below ground, so the pass-gate PMOS of the loop sees 1.68 V. A larger boost capacitor made it worse (E, F). In H the pull-down of the lower plate is driven by its own inverter, which has a strong pull-up and a weak pull-down, so the plate is grounded at once when track falls and let go a few hundred picoseconds late when track rises. The dip fell to 0.10 V.

H lost tracking at slow_cold. A 12 um boost capacitor (216 fF), which leaves more of vdd on the gate after it has shared its charge, restores it (K, M). A stronger input device (J, K) or a wider switch (L) raise the stress again. N keeps the weak 0.15/2 um input device, the 12 um capacitor and a 1.1 um switch, and meets the droop, the stress and the tracking at both corners. Its margins are small (0.235 against 0.25 LSB of droop, 1.62 against 1.65 V).

## Result

N is the switch in the design. The runs of the design as committed:

| corner | droop_lsb (budget 0.25 at fast_hot) | max_device_v (V, limit 1.65) | settling_lsb (12 tau: 0.0028) |
|---|---|---|---|
| tt | 0.0037 | 1.61 | 0.00001 |
| slow_cold | 0.0010 | 1.58 | 0.00072 |
| fast_hot | 0.235 | 1.62 | 0.00062 |

Each row was run with `signoff sim signoff/dev_switch.toml switch --corner C`. The device list of the bench now includes the release inverter's node. The switch change also moves the top-plate parasitic, and the sampling bench was rerun with it (see the note on full-scale compensation).
