# Integration settings of the timing benches

The benches that time the ring's edges (comparator_offset and comparator_energy) run with gear integration, reltol 1e-3 and a 5 ps maximum time step (`option method=gear reltol=1e-3` and `tran ... 0 5p` in their .control sections). At this setting every figure we swept moves by less than 2% when the step is halved, at tt, fast_hot and slow_cold. With the default step the ring shows a false dead band about its trip point (the kit notes, Ring timing needs converged integration). Every figure below is from the schematic, because the ring has no layout yet.

## Sweep of the offset deck

The figure is the drift per lap at +0.25 and -0.25 LSB with no mismatch, on the 190 ns deck of two comparisons that the offset bench used before its search (24 laps each, lap 0 left out). Scratch copies of that deck, one for each setting, were made by build/work/timing/study/make_study.py and run on the ring and sampler of commit 1add58e by

    signoff sim build/work/timing/study/study.toml off_g3_10p off_g3_5p off_g3_2p5 --corner tt,fast_hot,slow_cold -j 1 --out build/work/timing/study_off1

The drift is the mean of the two sizes, which agreed within 0.01 ps at every setting. The run time is the wall time of one ngspice process on the shared machine, with the other processes of the machine running beside it.

| maximum step | tt drift (ps) | tt run (s) | fast_hot drift (ps) | fast_hot run (s) | slow_cold drift (ps) | slow_cold run (s) |
|---|---|---|---|---|---|---|
| 10 ps | 4.217 | 35 | 4.679 | 36 | 8.776 | 45 |
| 5 ps | 4.324 | 69 | 4.831 | 95 | 8.814 | 102 |
| 2.5 ps | 4.347 | 189 | 4.883 | 207 | 8.822 | 201 |

From 5 ps to 2.5 ps the drift moves by 0.53% at tt, 1.08% at fast_hot and 0.09% at slow_cold, so 5 ps holds the 2% at every corner. The 10 ps step does not: it reads 2.5% low at tt and 3.2% low at fast_hot. The 5 ps figure at tt is 0.7% below the converged 4.353 ps of the kit notes. As expected, fast_hot is the corner nearest the bound, because its starved falls are the fastest. The lap time moved by less than 0.1% from 5 ps to 2.5 ps (1.434, 1.174 and 2.130 ns at 5 ps).

## Sweep of the energy deck

The figures are the energy ratio, the lap time and the eight bits of the comparator_energy deck. Its scratch copies (same generator) ran on the same netlist by

    signoff sim build/work/timing/study/study.toml en_g3_5p en_g3_2p5 --corner tt,fast_hot,slow_cold -j 1 --out build/work/timing/study_en1

and each run's post script was rerun by hand on its slot file (`python3 scripts/comparator_energy.py RUN/comparator_energy.csv VDD`). The last row is the sign-off setting before this change (gear, reltol 1e-4, default step), from the clean-clone run in the README.

| setting | tt ratio | tt lap (ns) | fast_hot ratio | fast_hot lap (ns) | slow_cold ratio | slow_cold lap (ns) | run (min) |
|---|---|---|---|---|---|---|---|
| 5 ps | 10.81 | 1.4363 | 11.64 | 1.1765 | 10.56 | 2.1344 | 5.5 to 5.7 |
| 2.5 ps | 10.83 | 1.4357 | 11.64 | 1.1754 | 10.56 | 2.1341 | 10.2 to 10.5 |
| reltol 1e-4, default step | 10.79 | 1.44 | 11.79 | 1.18 | 10.55 | 2.14 | |

Every run read the eight bits right (1 0 1 1 0 1 0 1, bit_errors = 0). From 5 ps to 2.5 ps the energy ratio moves by 0.2% at tt and by less than 0.1% at fast_hot and slow_cold, and the lap time by less than 0.1% at every corner, so 5 ps holds here too. Against the previous setting, the ratio moved by 0.2% at tt, 1.3% at fast_hot and 0.1% at slow_cold.

## Offset search

The comparator_offset bench (benches/comparator_offset.sp) finds the trip point of each mismatch sample by a secant search on the phase drift, near where it lies. The drift per LSB is not constant, so a trip point extrapolated from +1 and -1 LSB is biased for a sample several LSB off. Each comparison is a transient of its own within one .control run: the input is set with alter, the ring starts disarmed at its operating point, is armed at 1 ns and released at 4 ns, and start then stays high. The lap limit is not needed, since the bench measures drift and no decision. A run keeps its mismatch over all its transients.

- The first comparison (the pilot) is at zero input and runs 30 ns after start.
- The lap time is read from each comparison, and every later comparison runs for 13.5 laps after start, so 12 laps after lap 0 are measured.
- Each next input comes from the secant through the last two comparisons. The pilot's step uses a far-field gain, first 0.0045 of a lap per LSB (the fine steps below give 0.0048 at 4 LSB) and 0.010 since the comparator at 0.65 V (section Three comparisons), and a later chord flatter than that gives way to it, because far from the trip point the drift flattens and a chord there overshoots. A step is never larger than 40 LSB.
- The deck counts the edges on the samples before it measures any, so no measure asks for an edge that a collapse took away. A ring that collapses within a lap steps away from the side that its level settled on.
- Four comparisons were made in all, and three since the comparator at 0.65 V (section Three comparisons).

The deck's drift estimate only steers the search. The post script (scripts/comparator_offset.py) measures the drift of every comparison from its waveforms as before (gaps at both taps from lap 1 on, up to the lap at which the gap has moved by an eighth of a lap, half the difference of the two slopes). The trip point is interpolated between the two comparisons of smallest drift, one from each side where both sides hold one. A comparison that collapsed too soon for a drift takes no part in the figure, and the script counts it (short_comparisons), while a collapse in one of the last two comparisons fails the run. The script prints offset_mv and, for the pair it rests on, laps, lap_time_ns and gain_ps_lsb (the drift change per LSB between the two).

### Test against fine steps

A scratch copy of the bench with a 12 mV source in series with the ring's vinp input (built by build/work/timing/search/make_search.py) stands for a sample about 6 LSB off. With no mismatch, at tt, the same copy was run with the search and with two fixed lists of inputs:

    signoff sim build/work/timing/search/search.toml gate_search gate_fine gate_wide --corner tt -j 1 --out build/work/timing/gate_tt

| run | comparisons | trip point (mV) | drift at the pair (ps a lap) |
|---|---|---|---|
| search, far-field gain 0.0045 | 4 (0, -14.19, -11.75, -12.09 mV) | -12.00 | -0.54 and +1.53 |
| search, far-field gain 0.006 | 4 (0, -10.64, -12.21, -11.96 mV) | -12.00 | -1.32 and +0.26 |
| fine steps of 1/8 LSB over -13.95 to -10.05 mV | 17 | -11.99 | -0.06 and +1.50 |
| interpolated from +1 and -1 LSB about zero, as the bench did before | 2 | -13.23 | 34.1 and 45.9 |

The search agrees with the fine steps within 0.01 mV. The old interpolation reads 1.24 mV (0.63 LSB) too far, because the drift per LSB falls with the distance from the trip point. In the fine steps it is 12.0 ps a lap at 1/8 LSB from the trip point, 10.8 at 1/2 LSB, 9.1 at 1 LSB, 7.5 at 2 LSB and 6.8 at 4 LSB. The search's run took 56 s on the shared machine, against 69 s for one 190 ns run of the old deck at the same setting. The far-field gain was first 0.006 and was then set to 0.0045 from these fine steps, which puts the first step past the trip point (the second search, `--out build/work/timing/gate_tt2`, same command for gate_search alone).

### Mismatch runs

The row's 30 fixed-seed samples were run on the same netlist (commit 1add58e) by

    signoff sim build/work/timing/search/search.toml comparator_offset --corner CORNER --samples 30 -j 1 --out build/work/timing/off_CORNER

where the scratch configuration names benches/comparator_offset.sp and scripts/comparator_offset.py as signoff/adc.toml does, with the cells of that commit. The run time is the wall time of the 30 samples over 30, one ngspice process of ours, on a machine shared with other runs.

| corner | samples with a figure | sigma (mV) | mean (mV) | range (mV) | fewest laps in a fit | gain (ps a lap per LSB) | lap time (ns) | largest spacing of the final pair (mV) | run time per sample (s) |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 30 | 13.21 | -1.17 | -28.86 to 29.51 | 13 | 13.7 to 28.0 | 2.14 | 1.86 | 64 |
| tt | 30 | 6.51 | -0.33 | -15.37 to 13.26 | 13 | 10.8 to 14.8 | 1.44 | 2.78 | 46 |

fast_hot has not been run with the search yet.

Every final pair bracketed its trip point, and no comparison collapsed too soon for a drift. The row still misses its limit of 4 mV at both corners, so it stays on the pending list.

At tt, sample 5 stopped with 'timestep too small' at 23.5375 ns, which was the stop time of its second comparison (start plus 13.5 laps, off the 100 ps print step). Rerun by hand under the same header (build/work/timing/s5) it failed again at the same time, and with the stop time rounded up to the 100 ps print step it ran through and read 7.90 mV. The bench now rounds every stop time up in this way, and the tt row above holds that rerun of sample 5 with the other 29 samples of the run. The rounding lengthens a comparison by less than a tenth of a lap, so it leaves the laps of a fit unchanged. The slow_cold run was made before the change.

The deck's cost follows the simulated time, about 104 ns at tt, 132 ns at slow_cold and 93 ns at fast_hot. Sample 5 at tt took 43 s of one core when run alone. At fast_hot the final deck took 37 s with no mismatch and read -0.001 mV (`signoff sim build/work/timing/search/search.toml comparator_offset --corner fast_hot --samples 0 -j 1 --out build/work/timing/off_check`). With about 64 s a sample at slow_cold, the 90 runs in CI will cost about 75 core-minutes, more than the 60 we aimed for. A shorter pilot (20 ns instead of 30) or ten measured laps in place of twelve would each save about 7 core-minutes; neither has been tried.

### Three comparisons

On the ring at 0.65 V the drift is steeper than the far-field gain of 0.0045 of a lap per LSB. Over the row's 30 samples (`signoff sim signoff/adc.toml comparator_offset --corner C` at commit a80cb7e, four comparisons) the chord from the pilot to the first step was 0.0103 to 0.0172 of a lap per LSB at slow_cold (median 0.0122) and 0.0100 to 0.0142 at fast_hot (median 0.0118), and the chord of the last two comparisons 0.0166 to 0.0298 and 0.0120 to 0.0259. The pilot's step therefore landed about twice as far past the trip point as it lay from zero, and the fourth comparison still moved the trip point: computed from the first three comparisons of the same runs, single trip points moved by up to 0.23 mV at slow_cold and 0.39 mV at fast_hot, and the sigma from 2.022 to 2.040 mV and from 2.702 to 2.625 mV.

With the far-field gain at 0.010, the low end of those chords, the first step lands near the trip point. The same command, with that gain and still four comparisons, gave against the four-comparison figures of the old gain, sample by sample:

| corner | sigma, old gain, 4 comparisons (mV) | sigma, gain 0.010, 3 comparisons (mV) | the same, 4 comparisons (mV) | rms and largest change of a trip point, 3 comparisons (mV) | the same, 4 comparisons (mV) |
|---|---|---|---|---|---|
| slow_cold | 2.0222 | 2.0233 | 2.0232 | 0.043, 0.149 | 0.035, 0.146 |
| fast_hot | 2.7023 | 2.7039 | 2.7078 | 0.017, 0.070 | 0.013, 0.045 |

The three-comparison trip point is nearly as close to the old four-comparison one as the new four-comparison one is, so the fourth comparison refines the trip point by less than the search's own spread between two paths, and the bench makes three. The figures from the first three comparisons are computed by the bench's post script on the first three rows and waveforms of each run. At tt the same command with the new gain and three comparisons read 2.3284 mV, against 2.33 mV from four comparisons in the clean-clone CI run at 0ac3442; no sample-by-sample comparison was made at tt. A comparison is about a quarter of a run's simulated time, so the change saves about a quarter of the offset search in comparator_offset and in every model run. The run times of 30 samples on the idle machine, eight at a time, were 32.4 core-minutes at slow_cold and 22.4 at fast_hot with four comparisons.

### Sample 16 at slow_cold

In the clean-clone sign-off run, sample 16 at slow_cold gave no figure: its comparison at -1 LSB rested on three laps, one fewer than a slope needs. We ran the previous deck (commit 1add58e) under the header that signoff writes for that sample (ss, 1.08 V, -40 C, seed 16) with ngspice in build/work/timing/s16, once with the default step and once with a 5 ps step. Both runs failed the same way, so the integration is not the cause.

The cause is the size of that sample's offset. The gap at tap_y shrank by about 140 ps a lap at -1 LSB and by about 120 ps at +1 LSB, 6% of the 2.25 ns lap, so both inputs lay far on the same side of the trip point. The gap therefore moved by more than an eighth of a lap within two laps, and the early-lap window kept only laps 0 to 2, although the ring ran about six laps before it collapsed. A copy of the search deck with the previous deck's order of kit buffers ahead of the ring (so that seed 16 gives the ring the same draws) placed this trip point at +31.4 mV (16 LSB), and its pilot at zero input collapsed after five edges with a drift of -133 ps a lap. The search stepped from there to +26.8, +32.4 and +30.9 mV and rested on 13 laps.

The search deck has one kit buffer fewer ahead of the ring than the previous deck (the window buffer is gone), so the same seed gives the ring other draws, and its samples do not match the earlier ones number by number. Sample 16 of the search deck reads -1.63 mV at slow_cold.

## Converter at the converged setting

The +0.5 and -0.5 LSB conversions of the adc_ends bench are run at gear, reltol 1e-3 and a 5 ps maximum step, outside CI, on a copy of the bench that stops after the second conversion (the dropped conversion, then +0.5 and -0.5 LSB), with the ring drawn and resized and the 22-unit compensation group:

    signoff sim build/work/lead/ends5p/ends.toml ends_pair --corner tt -j 1 --out build/work/lead/ends5p/run

The same run folder's deck was then run again with the tran line's maximum step taken out, which is the converter benches' own setting (reltol 1e-3, default step), so both runs share one netlist.

| setting | +0.5 LSB | -0.5 LSB | run time (one core, loaded machine) |
|---|---|---|---|
| gear, reltol 1e-3, default step | 512 | 511 | about 20 min |
| gear, reltol 1e-3, 5 ps maximum step | 512 | 511 | 87 min |

Both settings read the same codes, which the CI run of adc_ends also reads at tt, so the converter decks keep their cheaper setting. An earlier 5 ps run of the same two conversions on the leaner ring (commit 1add58e) was stopped after 105 minutes of one core without a code, and the kit notes record 512 and 511 at 5 ps for the first ring.
