# Comparator offset and noise benches

Both benches hold epc_ring with the ports only, so they follow any resizing inside the ring. Every figure below is from the schematic, since the ring has no layout yet.

## Offset

The deck described in this section, two comparisons at -1 and +1 LSB with the trip point interpolated between them, has been replaced by a secant search near the trip point at a converged integration setting (the note Integration settings of the timing benches). The figures below are kept as the record of the earlier rings.


The comparator_offset bench (benches/comparator_offset.sp) runs the ring and its sampler with the lap limit in Icarus through d_cosim, as the comparator energy bench does. Each top plate is a lumped array of four 21.6 x 21.6 um cap_cmim units (2.8 pF) fed through 50 ohm, and arm, window and start reach the ring through kit buffers. The ring makes two comparisons, at -1 LSB and then at +1 LSB (1 LSB = 1.953 mV differential) about the 0.65 V common mode. Each comparison has the converter's 62.5 ns window, and the input steps in the reset half-cycle between them.

The post script (scripts/comparator_offset.py) reads tap_x and tap_y and measures the drift of each comparison as follows:

- At each tap, the gap is taken from every fall to the next rise while start is high.
- Lap 0 is dropped, and so is every lap after the gap has moved by more than an eighth of a lap from where lap 1 left it. Near a collapse the trailing edge meets cells that have not recovered, and the drift grows. In one tt sample at -1 LSB it grew from 16 ps a lap at the start to 70 ps in the last lap before the collapse.
- The drift is half the difference of the gap slopes at the two taps. The two gaps move in opposite directions with the input, while a change in lap time moves both the same way and cancels.

The trip point is the input at which the drift is zero, interpolated linearly between the two comparisons (trip_point). offset_mv is that differential input (vinp - vinm) in mV, with its sign. The script also prints drift_low_ps and drift_high_ps (the drifts at -1 and +1 LSB, positive when the gap at tap_y grows), the laps that each rests on, and the lap time.

We left the bootstrapped switches out. They are off for the whole decision, so in the converter the top plates float on the arrays. Their charge injection and hold droop belong to the sampled value, which the switch bench and the converter benches measure, and are not part of the comparator's trip point. The ring's kickback on a floating plate is periodic in the lap and does not accumulate, so the 50 ohm sources do not change the trip point. The switches would add their mismatch and the boost transients to every run for no change in the row.

The deck sets reltol to 1e-3, which halves its run time. We ran samples 1 and 2 at tt (`signoff sim signoff/adc.toml comparator_offset --corner tt --samples 2`) on this deck and on copies of it. They gave 3.05 and 2.55 mV with reltol 1e-4, and 2.99 and 2.27 mV with 1e-3. In a third copy (reltol 1e-3) the two inputs were moved to 2.0 and 3.6 mV, so that both trip points lay between them. The drift changed sign between the two inputs in both samples, and the trip points came out at 3.26 and 2.89 mV. So a single trip point is good to about 0.6 mV, which adds about 1% to a 5 mV sigma.

### Offset results

Run by `signoff sim signoff/adc.toml comparator_offset --corner CORNER -j 1` with the row's 30 fixed-seed samples, one corner after the other. The run time is the wall time of the 30 samples over 30, with one ngspice process of ours at a time.

| corner | sigma (mV) | mean (mV) | range (mV) | drift per LSB (ps a lap) | fewest laps in a fit | lap time (ns) | run time per sample (s) |
|---|---|---|---|---|---|---|---|
| tt | 5.06 | 0.43 | -10.12 to 9.44 | 6.3 | 7 | 1.57 | 21.4 |
| slow_cold | 6.24 | 0.64 | -11.72 to 13.27 | 8.8 | 6 | 2.19 | 19.3 |
| fast_hot | 5.00 | 0.33 | -10.17 to 8.93 | 6.6 | 6 | 1.29 | 19.1 |

The row misses its limit of 4 mV at every corner, by 25% at fast_hot to 56% at slow_cold, so it stays on the pending list. The plan's budget of 2.5 mV counts the starving devices alone (sigma = A_VT / (2 sqrt(W L)) with eight devices an edge). The measured sigma is about twice that, so the other devices on each edge's path (the switching NMOS, the pull-up PMOS and the NAND gates) must add about 4.4 mV in quadrature at tt. We have not split the contributions, because the ring's device sizes are under revision. The bench measures the next sizes without change, since it touches only the ring's ports.

### Offset of the leaner ring

The ring was then made leaner (see the note Edge-pursuit comparator ring): minimum switching devices, 0.6 um pull-ups and one weak foot device shared by all sixteen starving sources. `signoff run signoff/adc.toml` at commit 208574f gave these figures for the same 30 samples:

| corner | sigma (mV) | mean (mV) | range (mV) |
|---|---|---|---|
| tt | 10.0 | 1.8 | -25.4 to 22.2 |
| slow_cold | 17.4 | 3.0 | -32.3 to 50.7 |
| fast_hot | 5.6 | 0.9 | -8.1 to 13.2 |

The row is missed by far more than with the first ring. The tt values also cluster: 12 of the 30 lie between 1.2 and 2.1 mV in size, where a sigma of 10 mV would put about 5. In those samples the drift at one of the two inputs is near zero while the other is about 8 to 12 ps a lap, so the interpolated trip point lands near one of the inputs. We read this as the two edges pulling on each other near balance, which holds their gap constant over a band of inputs, and the shared foot is the first suspect, because both racing edges draw their current through it. Two points either side of the trip are then not enough to place it. We have not yet confirmed the cause, split the contributions of the devices, or checked how wide the band is. Until then the row stays on the pending list with these figures.

After the phase latch was made to hold while start is low, the clean-clone run of `.ci/run` at commit 14858f6 read 8.96 mV at tt, 17.35 mV at slow_cold over 29 samples, and 5.43 mV at fast_hot. Sample 16 at slow_cold gave no figure, because at -1 LSB its ring collapsed within three laps, too few for a drift, and sign-off reports that run as an error.

## Noise

The noise bench described here wrote decks around a separate epc_cell chain. It now biases cell c1 inside the ring that sign-off hands over, so on the drawn ring its figure comes from the extracted devices (the note Edge-pursuit ring layout, and design review R41). The method of the estimate is unchanged.


ngspice has no periodic noise analysis, so comparator_noise gives an estimate from .noise. It is a command bench (scripts/comparator_noise.py) that writes three decks with the corner's header and the cell netlist and runs them in the run folder:

| deck | content | result |
|---|---|---|
| noise_level | DC transfer of one epc_cell with its starving gate at 0.65 V | switching level, where the output equals the input |
| noise_timing | the ring at 0.65 V on both inputs (50 ohm, lumped arrays, kit buffers on arm, start and the taps), and beside it a chain of four epc_cells driven by a kit buffer | lap time from tap_y, and the starved fall time of the second cell (input at vdd/2 to output at the switching level) |
| noise_bias | one epc_cell with its input high and its output held at the switching level by a source, whose current is read through a current-controlled voltage source | drain noise current density and the small-signal transconductance from the starving gate |

A fall has no DC operating point, so the held output freezes the starved fall where it meets the next stage. The drain noise is referred to the starving gate by the transconductance at low frequency. Above a few GHz the gate capacitance raises the small-signal gain, but the delay answers to the held current, and the input moves that current through its static transconductance.

Each starving device is heard only during its own fall, once a lap. Its noise is therefore averaged by a window of the fall time t_f, repeated L times at the lap time T. The variance that one device adds at the input is

    var = integral of S(f) sinc^2(f t_f) [sin(pi f L T) / (L sin(pi f T))]^2 df

which is S / (2 t_f L) for white noise S. Noise far below 1/(L T) is not averaged by the laps. Each edge is timed by N = 8 starved falls of its own input, so the input moves the gap by N device sensitivities, while the 2N devices add in power. The input-referred noise is then sqrt(2 var / N) with L = 24. This follows the phase-domain noise analysis of the Edge-Pursuit Comparator paper (JSSC, April 2017), Section III-C, but the paper lets the ring run to its collapse, while here the lap limit stops every decision near the trip point after L laps. The density is integrated from 1 kHz to 1 THz. The unit tests check the white case against S / (2 t_f L N) and check that slow noise is not averaged.

The estimate leaves out the following:

- the noise of the rises and of the two NAND gates, as the paper's model does (its Fig. 5)
- the ring's shared foot device and the reset devices' load on each node, because the chain cells have their feet on ground
- the 50 ohm sources and the array's kT/C, because the top plates float during a decision and their kT/C is sampling noise

### Noise results

Run by `signoff sim signoff/adc.toml comparator_noise --corner CORNER -j 1`, one corner at a time, about 8 s each.

| corner | lap time (ns) | fall time (ps) | switching level (V) | gm (uS) | density at 1 GHz (nV/rtHz) | one lap (uV) | noise_uv, 24 laps |
|---|---|---|---|---|---|---|---|
| tt | 1.56 | 84.1 | 0.647 | 113 | 11.6 | 481 | 103.3 |
| slow_cold | 2.17 | 114.3 | 0.552 | 90.6 | 12.8 | 444 | 96.3 |
| fast_hot | 1.28 | 67.6 | 0.770 | 115.3 | 12.3 | 580 | 123.5 |

The limit of 900 uV holds at every corner with a wide margin. The target of 100 uV is met only at slow_cold. Flicker noise adds little. Cutting the density at its 1 GHz value lowers the figure to 91.5, 86.0 and 107.7 uV (tt, slow_cold, fast_hot), and starting the integral at 1 MHz gives 99.2, 91.4 and 119.4 uV.
