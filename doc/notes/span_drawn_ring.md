# Span with the drawn ring

## Failure

The ring was resized (starving devices 1.1/0.87 um, was 0.76/0.87 um) and is now simulated from its extracted layout, whose input wiring adds about 22 fF to each of vinp and vinm. Both add to the top-plate parasitic while tracking, and with the 13-unit group the span fell below its budget of 0 to +1% everywhere. Sampling bench, extracted ring, every other cell from its schematic, no mismatch:

| corner or crossing | span_error_pct, 13 units | run |
|---|---|---|
| tt | -1.365 | `signoff sim signoff/adc.toml sampling --corner tt --out build/work/mend/base_sampling_tt -j 1` |
| slow_cold | -1.095 | same, `--corner slow_cold` |
| fast_hot | -1.744 | same, `--corner fast_hot` |
| ff, 85 C, 1.08 V | -1.505 | `signoff sim signoff/adc.toml sampling --corner fast_hot --at vdd=1.08 --out build/work/mend/n13_ff108 -j 1` |
| ss with bcs passives | -1.592 | `signoff sim build/crossings/passives.toml sampling --corner slow_cold_bcs --out build/work/mend/n13_ssbcs -j 1` |
| ff with wcs passives | -0.814 | `signoff sim build/crossings/passives.toml sampling --corner fast_hot_wcs --out build/work/mend/n13_ffwcs -j 1` |

The corner runs of this table had the switch before its crossing fix (see the note on switch stress at the supply crossing), and the three crossings had the fixed switch. All six were extracted from a drawing of the ring that still had the earlier NAND sizes. The runs with 22 units below used the drawing as committed. The earlier crossings run, on the ring before its last resize, had read -0.136% at ff, 85 C, 1.08 V and -0.194% at ss with bcs passives.

## Cause

The group was sized from the corner where C_track/C_arr is largest, and that margin was taken by the larger parasitic of the drawn ring. The spread between corners also grew. With the group made of cap_cmim units, every part of C_track that is not cap_cmim (wire, switch junctions, starving gates) moves against the array by the passive corner's 10%. At about 3.9% of the array that alone spreads the span by about 0.8%. The sampling bench reads 0.93% between ss with bcs capacitors and ff with wcs capacitors, against a window of 1%.

## Fix

botc then held 22 units of bot1 (bot1 kept 106; it holds 23 since the comparator common mode was lowered, as the note Span after the common-mode drop gives), and the group's three-state driver is about twice a plain driver for 22 units (PMOS 1.4 um, NMOS 0.56 um). One unit moves the span by 0.193 to 0.196% in these runs. By that step 21 units would leave ss with bcs passives below zero and 23 would take ff with wcs passives above +1%, so 22 is the only count that fits. Neither was simulated. bot1's own drivers in adc_core are still sized for 115 units.

## Results

22 units, extracted ring, every other cell from its schematic, no mismatch. The corners come from `signoff sim signoff/adc.toml sampling --corner C --out build/work/mend/n22_C -j 1`, and the crossings from `make crossings BLOCKS="switch array" JOBS=3` (recorded in Crossings, section Capacitor array), except where noted. The record lists ss, -40 C, 1.08 V as failed to run, because the plain slow_cold run now also runs the project rows' supply points and the script finds two run logs. That crossing is the slow_cold corner, and both of its logs read +0.872%.

| corner or crossing | span_error_pct | charge_nonlinearity_lsb | dac_settling_lsb | release_margin_ns | compensation_gap_ns |
|---|---|---|---|---|---|
| tt | +0.608 | 0.024 | 0.006 | 1.71 | 0.28 |
| slow_cold (ss, -40 C, 1.08 V) | +0.872 | 0.032 | 0.0011 | 2.20 | 0.36 |
| fast_hot | +0.236 | 0.018 | 0.037 | 1.45 | 0.22 |
| ss, -40 C, 1.32 V | +0.878 | 0.025 | 0.0005 | | |
| ff, 85 C, 1.08 V | +0.232 | 0.021 | 0.038 | | |
| ss with bcs passives | +0.144 | 0.036 | 0.0011 | 2.20 | 0.37 |
| ff with wcs passives | +0.947 | 0.016 | 0.033 | 1.45 | 0.22 |

The two passive crossings were run with `--out build/work/mend/n22_ssbcs` and `n22_ffwcs`. Every corner and crossing meets the span budget, but the margins are small: 0.14% at ss with bcs passives and 0.05% at ff with wcs passives, about 0.7 and 0.3 LSB at each end. Mismatch, any further change of the ring's input load and the top-plate wiring outside the ring will move the span, and none of them was run here. A wider window needs a compensation that follows the non-cap_cmim part of the parasitic, or less of that parasitic.

The crossing ff, 85 C, 1.08 V is kept as the project row span_crossing. The passive crossings cannot be rows, because the configuration's corners are locked.

## Not run

- cdac_weights with the 22-unit group.
- The converter benches (adc_ends, adc_ramp, adc_power).
