# satedge: 10-bit 1 MS/s SAR ADC with an edge-pursuit comparator

satedge is a fully differential 10-bit, 1 MS/s SAR ADC hard block on IHP SG13G2 sg13_lv devices, for the baseband of a low-power narrowband receiver. Two bootstrapped switches sample a 2 Vpp differential input (0.5 V common mode) on the top plates of two binary cap_cmim arrays. An edge-pursuit comparator, a ring of sixteen current-starved inverters closed by two NAND gates, resolves one bit per slot: the input sets which of two injected edges overtakes the other. SystemVerilog logic sequences the 16-cycle frame on both clock edges and stops each comparison after 24 laps, taking the bit from the settled ring after a collapse and from a phase arbiter when the lap limit fired. The ring is drawn by a KLayout script (layout/epc_ring.py) and its rows are judged on the extracted netlist; every other block is schematic with estimated wire loads.

```
 vinp -[bootstrap_switch]-+- top_p -[cdac: bot0..bot16, botc]-[cdac_driver x17, cdac_comp]
 vinn -[bootstrap_switch]-+- top_n -[cdac: bot0..bot16, botc]-[cdac_driver x17, cdac_comp]
                          |
                          +--> epc_ring --tap_x, tap_y--> epc_sampler --> phase, level, lap
 clk, rst_n --> adc_logic (sar_ctrl + lap_limit) --> track, arm, start, ctl_p, ctl_n, data[9:0], valid
 track --> five delay gates --> track_late: releases arm, the common-mode lift (bot0 up, bot5 and bot7 down) and botc
```

| supply | reference | input | LSB | clock | corners |
|---|---|---|---|---|---|
| 1.08 to 1.32 V | 1.00 V | 0 to 1 V a side, 0.5 V common mode | 1.953 mV | 16 MHz, 16 cycles a conversion | tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), fast_hot (ff, 1.32 V, 85 C) |

## Results

A run of `.ci/run` on a clean clone with an empty HOME at commit f24d505 passed in 36.0 minutes on 8 cores and ended SIGNOFF OPEN for signoff/adc.toml (every row met; the planted switch_dummy fault is not caught and stands in signoff/pending with its reason) and SIGNOFF PASS for signoff/epc_ring.toml. Every figure below is from that run unless its line names another. No figure of signoff/adc.toml is signed off. The comparator ring is extracted (capacitance only) from the drawn layout in every run of both configurations, and every other block is schematic with estimated wire loads. Sign-off labels every figure of the models configuration "on the schematic"; the run folders' netlists show the ring's Magic extraction. "Transistors" means the whole converter in ngspice with every analog block as transistors and the logic as RTL in Icarus through d_cosim, its outputs reaching the core through a model of the kit's sg13g2_buf_1 fitted at each corner (doc/notes/frame_drivers.md). "Model" means the real-number SystemVerilog model (model/) around the same RTL, with its parameters from block simulations made in the same run at the same corner and mismatch sample. Corners are written tt / slow_cold / fast_hot.

| row | limit | figure | source | status |
|---|---|---|---|---|
| offset_sigma | at most 4 mV | 1.96 / 1.91 / 2.03 mV (30 samples a corner), and 3.15 mV at ff, 85 C, 1.08 V (project row offset_sigma_crossing) | comparator_offset, extracted ring | met |
| noise | at most 900 uV rms | 62.7 / 48.4 / 73.2 uV, estimate from .noise | comparator_noise, extracted ring | met |
| energy_ratio | at least 10 | 14.94 / 15.94 / 11.31 | comparator_energy, extracted ring | met |
| dnl | at most 0.8 LSB | 0.334 / 0.335 / 0.334 LSB, worst of 30 samples a corner | cdac_weights, schematic | met |
| sndr | at least 54 dB | 60.67 / 60.69 / 60.62 dB mean, 60.41 / 60.44 / 60.42 dB worst of 10 samples a corner | model | met |
| sfdr (stretch) | at least 68 dB | 79.2 / 78.4 / 78.8 dB mean, 76.1 / 75.5 / 74.9 dB worst | model | met |
| power | at most 30 uW at tt | 24.78 uW (vdd 20.81, vref 3.97) | adc_power, transistors | met |
| sinad_typical | at least 50 dB at tt | 62.6 dB, 9 codes | adc_power, transistors | met |
| ramp | at most 2 LSB | 0.63 / 0.26 / 0.50 LSB (code centres of 2, 1021, 511, 893, 130, 638, 385, 512) | adc_ramp, transistors | met |
| model_agreement | at most 1 LSB | 1 / 0 / 1 LSB, 7 / 8 / 5 of 8 codes equal | adc_ramp, model against transistors | met |
| logic_bench | 0 failures | 0 failures | logic_bench, model and RTL in Icarus | met |
| logic_reset | 0 unknown outputs | 0 | logic_reset, RTL in Icarus | met |
| flow_violations | 0 | 0 | logic_flow, stock ORFS flow | met |
| setup and hold slack, slow | at least 0 ns | setup 0.134 ns, hold 0.231 ns | logic_flow, 5% derate | met |
| setup and hold slack, fast | at least 0 ns | setup 0.526 ns, hold 0.077 ns | logic_flow, 5% derate | met |

Project rows, from the same run:

| row | budget | figure | bench |
|---|---|---|---|
| energy_ratio_crossing (ff, 85 C, 1.08 V) | at least 10 | 11.62 | comparator_energy, extracted ring |
| offset_sigma_crossing (ff, 85 C, 1.08 V) | at most 4 mV | 3.15 mV (30 samples) | comparator_offset, extracted ring |
| bit_errors | 0 | 0 / 0 / 0 | comparator_energy |
| span (of the sampled charge) | 0 to +1% | +0.48 / +0.82 / +0.15%. The converter's, (1021 - 2)/(hi - lo) - 1 from the codes hi and lo that adc_ramp read at the code centres of 1021 and 2 (range_ends below): +0.69 / +0.99 / +0.39%, good to about 0.1%, checked by no row | sampling; adc_ramp for the converter's |
| span_crossing (ff, 85 C, 1.08 V, of the sampled charge) | 0 to +1% | +0.14%; adc_ramp does not run at this crossing | sampling |
| charge_nonlinearity (sampled charge, read near balance) | at most 0.25 LSB | 0.051 / 0.067 / 0.042 LSB | sampling |
| dac_settling (MSB step, 31 ns) | at most 0.1 LSB | 0.004 / 0.0005 / 0.025 LSB | sampling |
| droop (one input at 0 V, 937.5 ns) | at most 0.25 LSB | 0.004 / 0.0001 / 0.243 LSB | switch |
| device_voltage | at most 1.65 V | 1.39 / 1.36 / 1.50 V | switch |
| device_voltage_crossing (ss, -40 C, 1.32 V) | at most 1.65 V | 1.55 V | switch |
| track_settling (12 time constants) | at most 0.0028 LSB | 0.00001 / 0.0019 / 0.0008 LSB | switch |
| midscale (+-0.5 LSB) | at most 1 LSB | 0 / 0 / 0 LSB | adc_ramp |
| range_ends (code centres of 2 and 1021 at a rail) | 0 | 0 / 0 / 0 (read 6 and 1018, 7 and 1016, 4 and 1019) | adc_ramp |
| fit_code_error | at most 1 LSB at tt | 0 LSB | adc_power |
| midscale_sample | at most 0.5 LSB at tt | 0.07 LSB | adc_power |
| logic_cosim_code, logic_cosim_reset | 960, 1 | 960, 1 | logic_cosim |
| frame_driver_delay, frame_driver_edge | at most 5 ps each | 1.00 / 1.52 / 0.64 ps, 1.49 / 2.21 / 0.87 ps | frame_driver, against sg13g2_buf_1 |
| frame_input_delay, frame_input_capacitance | at most 5 ps, 0.2 fF | 0.02 / 0.01 / 0.02 ps, 0 / 0 / 0 fF | frame_driver |

The sampling bench now races the ring in each frame's hold, so every frame's charge is taken with the ring entering track after a lap-limited race or a collapse of either sign (doc/notes/ring_state_at_track.md).

Faults, each planted in a copy of the project by signoff:

| fault | planted slip | caught by |
|---|---|---|
| switch_dummy | the switch's dummy on its own input | not caught: droop reads 0.223 LSB under the fault against 0.243 LSB as designed at fast_hot, open in signoff/pending (doc/notes/switch_dummy_lower_common_mode.md) |
| cdac_slip | the last unit of bot0 wired to vss | dnl (0.88 to 1.34 LSB at slow_cold in a trial run); one model run under the patch at slow_cold moved SNDR to 55.3 to 56.8 dB and SFDR to 60.1 to 62.7 dB (doc/notes/cdac_slip.md) |
| logic_slip | halt decoded one Johnson state early (23rd lap edge) | logic_bench (1129 failures in a trial run, codes still right) |
| layout_reset_gate | a reset device's gate wired to the wrong net in the layout script | lvs (signoff/epc_ring.toml) |

The drawn ring (signoff/epc_ring.toml): DRC clean, LVS match (106 devices), 603.1 um2, 105.9 fF of extracted wiring.

Comparator, comparator_energy bench in the same run, extracted ring:

| corner | lap time (ns) | energy a lap (fJ) | energy ratio |
|---|---|---|---|
| tt | 1.443 | 224 | 14.94 |
| slow_cold | 2.009 | 178 | 15.94 |
| fast_hot | 1.250 | 315 | 11.31 |
| ff, 85 C, 1.08 V | 1.300 | 184 | 11.62 |

The comparator works at about 0.65 V: bot5 and bot7 hold vref while tracking and fall to vss with the lift, so the top plates rise by 80 of 512 units, and the starving devices are 1.8/0.64 um. The lower gate voltage raises the starving devices' gm/I, so every device off the starving path weighs less in the offset and the 64 LSB comparison collapses sooner. At 1.08 V with fast devices the drift gain still falls to about 40% of its slow_cold value, and the pull-ups, switches and NANDs then set most of the offset, so the cell pull-ups are 1.2/0.13 um and the NAND input pull-ups and stacks 1.8 and 1.5 um wide (doc/notes/offset_low_supply.md). The schematic split (`python3 scripts/ring_split.py`, sizes of commit e9cc44c) reads 2.61 mV with a gain of 34.8 ps a lap per LSB at slow_cold, and 3.78 mV with 13.9 ps at ff, 85 C, 1.08 V. The ring is drawn on a compact floorplan with each control net on its own layer and the starving devices in an exact common centroid. The levers that were tried, with their figures, are in doc/notes/epc_ring.md (Margin levers), and the supply charge of a comparison split by net in the same note (Where the energy goes). At fast_hot both 0.5 LSB comparisons end on a collapse before the lap limit fires, each with the right bit. 24 laps at the slow_cold lap time take 48.2 ns, inside the 62.5 ns window, which is the margin between the lap limit and the closing clock edge that the logic's timing leaves to the frame.

### Model

The model (model/adc_core_model.sv) samples the input with a gain, an offset and kT/C noise, moves both top plates by the measured weight of every bottom-plate group that the logic switches, and decides each slot as the ring does. A residue r from the trip point gives a drift of r times the drift gain each lap, and the ring collapses once the drift has closed the half lap between the edges. The bit is then the settled level. A ring that is still running when lap_limit raises halt at the 24th lap edge gives the bit from phase. Seeded comparator noise is added to every comparison. model/adc_model.sv puts the core model around rtl/adc_logic.sv, so the frame and bit order are the product's own.

Each run of the model bench simulates, at its corner and mismatch sample, the CDAC weights and the array capacitance, the short offset search (trip point, drift gain, lap time) and the comparator noise, then converts 4096 samples of a -1 dBFS tone at 2039/4096 of the sample rate. The span is taken as exactly 1.00 V there, because the sampling gain only scales a record with about 59 LSB of headroom (design review R44). adc_ramp runs the sampling bench too, with its outer frames at the code centres of 2 and 1021, and gives the model the gain and offset of the sampled charge read near balance. That is the gain the comparisons see, 0.07 to 0.14% below the gain of the level held just after sampling, because the top plate's voltage-dependent load gives back charge as the DAC brings the plate to balance (doc/notes/model_gain.md). The model is then compared with the transistors on the eight ramp inputs that the converter itself sampled, which include the range ends and +-0.5 LSB about mid-scale. 7, 8 and 5 codes of 8 are equal at tt, slow_cold and fast_hot. The others differ by 1 LSB: the code centre of 893 at tt (the model reads 890 for 891), and at fast_hot the code centres of 2, 1021 and 385 (3 for 4, 1020 for 1019, 386 for 385).

From the tt model run of sample 1 (`make datasheet`), the model's DNL over every code is 0.25 LSB and its INL 0.19 LSB, from a ramp of 16 steps a code that runs 16 codes past each end of the range (doc/notes/datasheet_ramp_range.md).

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

While designing, one bench at one corner runs with `signoff sim signoff/adc.toml BENCH --corner tt`. `python3 scripts/ring_split.py --corner slow_cold` splits the comparator offset by device class, and `python3 scripts/energy_split.py RUN_FOLDER --out FOLDER` splits the supply charge of a comparator_energy run by net (doc/notes/epc_ring.md). The frame's driver model is fitted again by running `python3 scripts/frame_driver.py --fit` in the environment of a `signoff sim signoff/adc.toml frame_driver` run (its header, netlist, supply and temperature), and its figures go into benches/frame_drivers.inc (doc/notes/frame_drivers.md).

## CI budget

The clean-clone run above took 36.0 minutes on 8 cores and 250.4 core-minutes of CPU time (248.7 user, 1.6 system, from `/usr/bin/time -v` around `.ci/run`), with nothing else running on the machine. The table is written by `python3 scripts/run_times.py build/signoff/adc/spec` from that run's folders. A run's time is its folder's wall time, which under the full 8-core load is more than its own CPU time, except for adc_ramp and adc_power, which print the CPU time of every simulation they ran (cpu_minutes). The limit is the bench's `minutes`. The column before is the clean-clone run at ccc0c5b (225.4 core-minutes, ring with the 0.8 um pull-ups and no offset row at ff, 85 C, 1.08 V).

| bench | runs | longest run (min) | limit (min) | share of limit | core-minutes | before (ccc0c5b) |
|---|---|---|---|---|---|---|
| comparator_offset (30 samples at each corner and at ff, 85 C, 1.08 V) | 120 | 0.9 | 30 | 3% | 79.6 | 58.7 (90 runs) |
| adc_ramp (9 conversions beside the model's block runs) | 3 | 19.3 | 60 | 32% | 65.3 | 65.3 |
| model | 30 | 1.7 | 10 | 17% | 38.1 | 33.5 |
| comparator_energy | 4 | 5.8 | 30 | 19% | 22.0 | 19.7 |
| sampling | 4 | 6.0 | 30 | 20% | 19.6 | 21.2 |
| adc_power (10 conversions) | 1 | 20.5 | 60 | 34% | 18.8 | 19.2 |
| logic_flow | 1 | 4.3 | 10 | 43% | 4.3 | 4.8 |
| frame_driver | 3 | 1.1 | 30 | 4% | 2.8 | 2.4 |
| logic_cosim, switch, cdac_weights, comparator_noise, logic_bench, logic_reset | 3, 4, 90, 3, 1, 1 | 0.6 or less | 30 | 2% or less | 5.2 | 5.6 |
| all benches of signoff/adc.toml | | | | | 255.8 | 230.4 |

The faults (35 s of wall time, not counted in core-minutes), signoff/epc_ring.toml (under a minute) and the build and tests (under 2 minutes) add little. No run reaches half its limit; logic_flow comes nearest (43%).

- The offset row at ff, 85 C, 1.08 V adds 30 runs of comparator_offset, about 20 core-minutes.
- The wider pull-ups lengthen the lap by 6 to 10%, and the offset search runs a fixed number of laps, so its runs at the three corners grew by about 1 core-minute (59.7 against 58.7). The other benches moved by at most 4.6 core-minutes each, up or down, well inside the host's spread between runs of one commit (below).

A second clean-clone run, at a74fe91 (documents, pending and comments only), gave the same figures in 32.6 minutes and 225.9 core-minutes (224.2 user, 1.6 system) on the same idle machine. At ccc0c5b and b4e832b (same figures, a documents change apart) it took 225.4 and 197.4 core-minutes, so the host's spread between runs of one commit's figures is 25 to 30 core-minutes. 250.4 core-minutes is over the budget of 200 and about 125 minutes on 2 cores with perfect packing, over the 120-minute landing limit, so ci_two_cores stays in signoff/pending. The largest parts are the offset search (comparator_offset and the model's block runs, about 118 core-minutes) and the three converter decks of adc_ramp (20.4 to 22.7 CPU minutes each, beside their block runs).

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
| scripts/ | measurements and command benches (Python): adc_model.py, adc_ramp.py and adc_power.py with the block runs in adcmeas/blocks.py, frame_driver.py (the frame's driver model against the kit buffer, and its fit), logic_flow.py, logic_bench.py, logic_reset.py, gen_cdac.py (writes analog/cdac.spice), crossings.py, ring_split.py (the offset split by device class), energy_split.py (a comparison's supply charge split by net), ring_wiring.py (the drawn ring's wiring per net), datasheet_plots.py and run_times.py |
| tests/ | pytest tests of the scripts, the RTL testbenches in tests/rtl, and the planted faults' patches in tests/faults |
