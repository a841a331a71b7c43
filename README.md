# satedge: 10-bit 1 MS/s SAR ADC with an edge-pursuit comparator

satedge is a fully differential 10-bit, 1 MS/s SAR ADC hard block on IHP SG13G2 sg13_lv devices, for the baseband of a low-power narrowband receiver. Two bootstrapped switches sample a 2 Vpp differential input (0.5 V common mode) on the top plates of two binary cap_cmim arrays. An edge-pursuit comparator, a ring of sixteen current-starved inverters closed by two NAND gates, resolves one bit per slot: the input sets which of two injected edges overtakes the other. SystemVerilog logic sequences the 16-cycle frame on both clock edges and stops each comparison after 24 laps, taking the bit from the settled ring after a collapse and from a phase arbiter when the lap limit fired. The ring is drawn by a KLayout script (layout/epc_ring.py) and its rows are judged on the extracted netlist; every other block is schematic with estimated wire loads.

```
 vinp -[bootstrap_switch]-+- top_p -[cdac: bot0..bot16, botc]-[cdac_driver x17, cdac_comp]
 vinn -[bootstrap_switch]-+- top_n -[cdac: bot0..bot16, botc]-[cdac_driver x17, cdac_comp]
                          |
                          +--> epc_ring --tap_x, tap_y--> epc_sampler --> phase, level, lap
 clk, rst_n --> adc_logic (sar_ctrl + lap_limit) --> track, arm, start, ctl_p, ctl_n, data[9:0], valid
 track --> five delay gates --> track_late: releases arm, the common-mode lift (bot0) and botc
```

| supply | reference | input | LSB | clock | corners |
|---|---|---|---|---|---|
| 1.08 to 1.32 V | 1.00 V | 0 to 1 V a side, 0.5 V common mode | 1.953 mV | 16 MHz, 16 cycles a conversion | tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), fast_hot (ff, 1.32 V, 85 C) |

## Results

A run of `.ci/run` on a clean clone with an empty HOME at commit ee795d9 passed in 64.4 minutes on 8 cores and ended SIGNOFF OPEN for signoff/adc.toml (30 of 32 rows pass, the two others stand in signoff/pending with their reasons and attempts) and SIGNOFF PASS for signoff/epc_ring.toml. `signoff run --release` ended SIGNOFF PASS for signoff/epc_ring.toml. For signoff/adc.toml the release run at commit 99290dc (docs after the CI commit, 54 minutes on 8 cores) ended SIGNOFF FAIL with 30 of 32 rows and 3 of 3 faults passing. The two failed rows are offset_sigma (4.10 mV at slow_cold) and energy_ratio_crossing (8.96), which are open after their recorded attempts and hold no out_of_reach entry, and a release admits no open item. No figure of signoff/adc.toml is signed off. The comparator ring is extracted (capacitance only) from the drawn layout in every run of both configurations, and every other block is schematic with estimated wire loads. Sign-off labels every figure of the models configuration "on the schematic"; the run folders' netlists show the ring's Magic extraction. "Transistors" means the whole converter in ngspice with every analog block as transistors and the logic as RTL in Icarus through d_cosim. "Model" means the real-number SystemVerilog model (model/) around the same RTL, with its parameters from block simulations made in the same run at the same corner and mismatch sample. Corners are written tt / slow_cold / fast_hot.

| row | limit | figure | source | status |
|---|---|---|---|---|
| offset_sigma | at most 4 mV | 3.75 / 4.10 / 3.70 mV (30 samples a corner) | comparator_offset, extracted ring | pending, missed at slow_cold |
| noise | at most 900 uV rms | 91.2 / 72.5 / 107.8 uV, estimate from .noise | comparator_noise, extracted ring | met |
| energy_ratio | at least 10 | 11.69 / 11.59 / 10.71 | comparator_energy, extracted ring | met |
| dnl | at most 0.8 LSB | 0.336 LSB worst of 30 samples at each corner | cdac_weights, schematic | met |
| sndr | at least 54 dB | 60.61 / 60.64 / 60.57 dB mean, 60.37 / 60.38 / 60.41 dB worst of 10 samples a corner | model | met |
| sfdr (stretch) | at least 68 dB | 79.0 / 78.6 / 79.7 dB mean, 75.9 / 75.1 / 75.2 dB worst | model | met |
| power | at most 30 uW at tt | 24.50 uW (vdd 21.23, vref 3.27) | adc_power, transistors | met |
| sinad_typical | at least 50 dB at tt | 64.7 dB, 9 codes | adc_power, transistors | met |
| ramp | at most 2 LSB | 0.57 / 0.86 / 0.43 LSB | adc_ramp, transistors | met |
| model_agreement | at most 1 LSB | 1 / 1 / 1 LSB | adc_ramp, model against transistors | met |
| logic_bench | 0 failures | 0 failures | logic_bench, model and RTL in Icarus | met |
| logic_reset | 0 unknown outputs | 0 | logic_reset, RTL in Icarus | met |
| flow_violations | 0 | 0 | logic_flow, stock ORFS flow | met |
| setup and hold slack, slow | at least 0 ns | setup 0.134 ns, hold 0.231 ns | logic_flow, 5% derate | met |
| setup and hold slack, fast | at least 0 ns | setup 0.526 ns, hold 0.077 ns | logic_flow, 5% derate | met |

Project rows, from the same run:

| row | budget | figure | bench |
|---|---|---|---|
| energy_ratio_crossing (ff, 85 C, 1.08 V) | at least 10 | 8.96 | comparator_energy, extracted ring, pending |
| bit_errors | 0 | 0 / 0 / 0 | comparator_energy |
| span | 0 to +1% | +0.61 / +0.87 / +0.24% | sampling |
| span_crossing (ff, 85 C, 1.08 V) | 0 to +1% | +0.23% | sampling |
| charge_nonlinearity (sampled charge, read near balance) | at most 0.25 LSB | 0.024 / 0.032 / 0.018 LSB | sampling |
| dac_settling (MSB step, 31 ns) | at most 0.1 LSB | 0.006 / 0.001 / 0.037 LSB | sampling |
| droop (one input at 0 V, 937.5 ns) | at most 0.25 LSB | 0.004 / 0.0002 / 0.235 LSB | switch |
| device_voltage | at most 1.65 V | 1.39 / 1.36 / 1.50 V | switch |
| device_voltage_crossing (ss, -40 C, 1.32 V) | at most 1.65 V | 1.56 V | switch |
| track_settling (12 time constants) | at most 0.0028 LSB | 0.00001 / 0.0018 / 0.0008 LSB | switch |
| midscale (+-0.5 LSB) | at most 1 LSB | 0 / 0 / 0 LSB | adc_ends |
| range_ends (code centres of 2 and 1021 at a rail) | 0 | 0 / 0 / 0 | adc_ends |
| fit_code_error | at most 1 LSB at tt | 0 LSB | adc_power |
| midscale_sample | at most 0.5 LSB at tt | 0.26 LSB | adc_power |
| logic_cosim_code, logic_cosim_reset | 960, 1 | 960, 1 | logic_cosim |

Faults, each planted in a copy of the project by signoff:

| fault | planted slip | caught by |
|---|---|---|
| switch_dummy | the switch's dummy on its own input | droop |
| cdac_slip | the last unit of bot0 wired to vss | dnl (0.88 to 1.34 LSB at slow_cold in a trial run); one model run under the patch at slow_cold moved SNDR to 55.3 to 56.8 dB and SFDR to 60.1 to 62.7 dB (doc/notes/cdac_slip.md) |
| logic_slip | halt decoded one Johnson state early (23rd lap edge) | logic_bench (1129 failures in a trial run, codes still right) |
| layout_reset_gate | a reset device's gate wired to the wrong net in the layout script | lvs (signoff/epc_ring.toml) |

The drawn ring (signoff/epc_ring.toml): DRC clean, LVS match (106 devices), 714.8 um2, 125.4 fF of extracted wiring.

Comparator, comparator_energy bench in the same run, extracted ring:

| corner | lap time (ns) | energy a lap (fJ) | energy ratio |
|---|---|---|---|
| tt | 1.49 | 198 | 11.69 |
| slow_cold | 1.96 | 157 | 11.59 |
| fast_hot | 1.33 | 275 | 10.71 |
| ff, 85 C, 1.08 V | 1.42 | 165 | 8.96 (unmet, listed) |

At fast_hot both 0.5 LSB comparisons ended on a collapse a little before the lap limit fired, each with the right bit, so the ratio there rests on an early collapse (doc/notes/epc_ring_early_collapse.md). 24 laps at the slow_cold lap time take 47.0 ns, inside the 62.5 ns window, which is the margin between the lap limit and the closing clock edge that the logic's timing leaves to the frame.

The offset was split by device class at slow_cold (`python3 scripts/ring_split.py --corner slow_cold`) and the ring resized from that split (doc/notes/epc_ring.md, attempts O1 to O11). Reaching 4 mV at slow_cold with margin needs more gate area on every ring node, which the 2.2 ns lap window turns into current that the power row cannot pay for (design review R47), so the row stays open with its best figure. The energy ratio at ff, 85 C, 1.08 V stays open for the same trade (attempts H1 to H18 and O1 to O11).

### Model

The model (model/adc_core_model.sv) samples the input with a gain, an offset and kT/C noise, moves both top plates by the measured weight of every bottom-plate group that the logic switches, and decides each slot as the ring does. A residue r from the trip point gives a drift of r times the drift gain each lap, and the ring collapses once the drift has closed the half lap between the edges. The bit is then the settled level. A ring that is still running when lap_limit raises halt at the 24th lap edge gives the bit from phase. Seeded comparator noise is added to every comparison. model/adc_model.sv puts the core model around rtl/adc_logic.sv, so the frame and bit order are the product's own.

Each run of the model bench simulates, at its corner and mismatch sample, the CDAC weights and the array capacitance, the short offset search (trip point, drift gain, lap time) and the comparator noise, then converts 4096 samples of a -1 dBFS tone at 2039/4096 of the sample rate. The span is taken as exactly 1.00 V there, because the sampling gain only scales a record with about 59 LSB of headroom (design review R44). adc_ramp runs the sampling bench too, and compares the model with its sampling gain and held offset against the transistors on the eight ramp inputs that the converter itself sampled. One code in eight differs by 1 LSB at tt and at slow_cold, and three at fast_hot, where the model reads both ends of the ramp 1 LSB wider than the transistors.

From the tt model run of sample 1 (`make datasheet`), the model's DNL over every code is 0.19 LSB and its INL 0.32 LSB, from a ramp of 16 steps a code.

### Logic

The logic goes through the kit's stock OpenROAD flow (scripts/logic_flow.py, flow/) and is timed again at the slow and the fast library corner, one corner at a time, with a 5% derate. clk (62.5 ns, both edges) and lap (0.8 ns, the lap floor) are asynchronous to each other, and the clear arcs of window on the lap flops are timed. 775 cells, 13537 um2 of cell area.

## Use

```
python3 -m pip install -r requirements.txt
make rtl layout                    # logic for d_cosim, and the ring's GDS in build/gds
make test                          # RTL testbenches in Icarus, and the tests of the measurement scripts
signoff run signoff/adc.toml       # sign-off of the converter: every bench at every corner
signoff run signoff/epc_ring.toml  # the drawn ring: DRC, LVS, extraction and its noise row
make crossings                     # each block's shortest bench at the crossings, outside CI (doc/crossings.md)
make datasheet                     # the datasheet's plots from the run folders of the last signoff run
```

`signoff` is a tool this project needs and does not contain. Only SIGNOFF PASS, its last line, is signed off. CI runs `.ci/run`, which installs the Python packages (and KLayout's Python module where the machine has none), checks that ngspice, Icarus, Yosys, OpenROAD and OpenROAD-flow-scripts (`FLOW_HOME`) are installed, builds the logic and the ring's layout, runs `make test` and then `signoff run` on every configuration in signoff/ (signoff/adc.toml and signoff/epc_ring.toml, each beside its locked limits). Open items stand in signoff/pending, which CI prints. `make layout` needs a Python with the klayout module (`PYTHON_EXE`, else python3).

While designing, one bench at one corner runs with `signoff sim signoff/adc.toml BENCH --corner tt`. `python3 scripts/ring_split.py --corner slow_cold` splits the comparator offset by device class (doc/notes/epc_ring.md).

## CI budget

The clean-clone run above took 64.4 minutes on 8 cores and 341 core-minutes of CPU time (339.5 user, 1.9 system, from `/usr/bin/time -v` around `.ci/run`). A `signoff run --release` of signoff/adc.toml on 5 cores shared the machine for most of it, so the wall times below are loaded. They are summed over each bench's run folders by `python3 scripts/run_times.py`, and the share is of their total:

| bench | runs in CI | one run (min) | summed (min) | share |
|---|---|---|---|---|
| adc_ramp (9 conversions, and the model's block runs) | 3 | 41.6 to 47.3 | 134.0 | 32% |
| adc_ends (5 conversions) | 3 | 23.1 to 25.5 | 73.7 | 18% |
| comparator_offset | 90 | 0.6 to 0.9 | 62.7 | 15% |
| adc_power (10 conversions) | 1 | 45.8 | 45.8 | 11% |
| model | 30 | 1.1 to 1.9 | 44.8 | 11% |
| comparator_energy | 4 | 5.7 to 7.6 | 25.5 | 6% |
| sampling | 4 | 4.3 to 5.2 | 18.6 | 4% |
| logic_flow | 1 | 3.6 | 3.6 | 1% |
| logic_cosim, comparator_noise, cdac_weights, switch, logic_bench, logic_reset | 3, 3, 90, 4, 1, 1 | under 1.2 | 6.1 | 1% |
| all benches | | | 414.9 | |

The faults (45 s) and signoff/epc_ring.toml (under a minute) add little. This work added the model (about 45 minutes summed), adc_ramp's block runs (about 6 minutes of each of its runs, the sampling bench most of it), logic_flow and the two Icarus benches. No honest saving was found in the converter benches, whose conversions are set by the ring's laps, so the total grew from 260 to 341 core-minutes. On a machine of 2 cores that is about 170 minutes, over the 120-minute limit for a landing's CI. The item stands in signoff/pending (ci_two_cores). Replacing the 42 kit buffers of the converter frame, which hold about 170 of the converter bench's 540 transistors, by behavioural drivers would change the plan's drive of the core's inputs and was not done.

## Documents

| file | content |
|---|---|
| doc/datasheet.md | the block's datasheet, with its plots (doc/*.png, made by scripts/datasheet_plots.py) |
| doc/design_review.rst | findings of the design reviews, with their fixes and the benches that cover them |
| doc/notes/ | one note a design failure or study, with its figures and the runs that made them |
| doc/crossings.md | each block's shortest bench at the crossings, written by scripts/crossings.py (`make crossings`) |
| doc/epc_ring_layout.png | the drawn ring, made by layout/plot_epc_ring.py from build/gds |
| layout/ | the ring's layout script (klayout.db and the kit's PCells) and its plot |
| analog/ | one SPICE subcircuit a block |
| benches/ | ngspice decks, one a bench, and the SystemVerilog testbenches logic_bench and logic_reset |
| rtl/ | conversion logic (adc_logic, sar_ctrl, lap_limit) |
| model/ | the real-number model of the analog core, the model around the logic, and its recording testbench |
| flow/ | the OpenROAD flow's configuration and the logic's constraints (flow/adc_logic.sdc) |
| scripts/ | measurements and command benches (Python): adc_model.py and adc_ramp.py with the block runs in adcmeas/blocks.py, logic_flow.py, logic_bench.py, logic_reset.py, gen_cdac.py (writes analog/cdac.spice), crossings.py, ring_split.py (the offset split by device class), datasheet_plots.py and run_times.py |
| tests/ | pytest tests of the scripts, the RTL testbenches in tests/rtl, and the planted faults' patches in tests/faults |
