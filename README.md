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

A run of `.ci/run` on a clean clone with an empty HOME at commit 577a399 passed in 47.7 minutes on 8 cores and ended SIGNOFF OPEN for signoff/adc.toml (21 of 32 rows pass, every other row stands in signoff/pending with its reason) and SIGNOFF PASS for signoff/epc_ring.toml. No figure of signoff/adc.toml is signed off. The comparator ring is extracted (capacitance only) from the drawn layout in every run of both configurations, and every other block is schematic with estimated wire loads. Sign-off labels every figure of the models configuration "on the schematic"; the run folders' netlists show the ring's Magic extraction. "Transistors" means the whole converter in ngspice with every analog block as transistors and the logic as RTL in Icarus through d_cosim. Corners are written tt / slow_cold / fast_hot.

| row | limit | figure | source | status |
|---|---|---|---|---|
| offset_sigma | at most 4 mV | 3.75 / 4.10 / 3.70 mV (30 samples a corner, means 0.50 / 0.43 / 0.57 mV) | comparator_offset, extracted ring | pending, missed at slow_cold |
| noise | at most 900 uV rms | 91.2 / 72.5 / 107.8 uV, estimate from .noise | comparator_noise, extracted ring (signoff/epc_ring.toml) | met |
| energy_ratio | at least 10 | 11.69 / 11.59 / 10.71 | comparator_energy, extracted ring | met |
| dnl | at most 0.8 LSB | 0.336 LSB worst of 30 samples at each corner | cdac_weights, schematic | met |
| sndr | at least 54 dB | none | the model is not built | pending |
| power | at most 30 uW at tt | 24.50 uW (vdd 21.23, vref 3.27) | adc_power, transistors | met |
| sinad_typical | at least 50 dB at tt | 64.7 dB, 9 codes | adc_power, transistors | met |
| ramp | at most 2 LSB | 0.57 / 0.86 / 0.43 LSB | adc_ramp, transistors | met |
| model_agreement | at most 1 LSB | none | the model is not built | pending |
| logic rows (6) | | none | the logic bench, reset bench and flow are not built | pending |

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

The drawn ring (signoff/epc_ring.toml, same run): DRC clean, LVS match (106 devices), 714.8 um2, 125.4 fF of extracted wiring, the planted layout fault caught by LVS. The planted switch fault (the dummy on its own input) was caught by droop.

Comparator, comparator_energy bench in the same run, extracted ring:

| corner | lap time (ns) | energy a lap (fJ) | energy ratio |
|---|---|---|---|
| tt | 1.49 | 198 | 11.69 |
| slow_cold | 1.96 | 157 | 11.59 |
| fast_hot | 1.33 | 275 | 10.71 |
| ff, 85 C, 1.08 V | 1.42 | 165 | 8.96 (unmet, listed) |

At fast_hot both 0.5 LSB comparisons ended on a collapse a little before the lap limit fired, each with the right bit, so the ratio there rests on an early collapse (doc/notes/epc_ring_early_collapse.md); the other corners and the crossing ran to the limit.

The offset was split by device class at slow_cold (`python3 scripts/ring_split.py --corner slow_cold`): on the landed leaner ring the minimum switching devices gave 17.3 of 18.6 mV. The ring was resized from that split (doc/notes/epc_ring.md, attempts O1 to O11), which took the offset from 9.0 / 17.4 / 5.4 mV to the figures above, and the energy a lap from 111 to 198 fJ at tt. Reaching 4 mV at slow_cold with margin needs more gate area on every ring node, which the 2.2 ns lap window turns into current that the power row cannot pay for (design review R47), so the row stays open with its best figure.

The power run converts a -1 dBFS tone at 444.4 kHz (4/9 of the sample rate), after one dropped conversion, and reads codes 512 666 220 904 65 958 119 803 356, with 99.2 laps a conversion. The benches do not split vdd by block.

The crossings (`make crossings`, doc/crossings.md) meet their budgets at every block but the ring's energy ratio at ff, 85 C, 1.08 V. The passive crossings cannot be rows of signoff/adc.toml, whose corners are locked, and are recorded there only.

## Use

```
python3 -m pip install -r requirements.txt
make rtl layout                    # logic for d_cosim, and the ring's GDS in build/gds
make test                          # RTL testbenches in Icarus, and the tests of the measurement scripts
signoff run signoff/adc.toml       # sign-off of the converter: every bench at every corner
signoff run signoff/epc_ring.toml  # the drawn ring: DRC, LVS, extraction and its noise row
make crossings                     # each block's shortest bench at the crossings, outside CI (doc/crossings.md)
```

`signoff` is a tool this project needs and does not contain. Only SIGNOFF PASS, its last line, is signed off. CI runs `.ci/run`, which installs the Python packages (and KLayout's Python module where the machine has none), builds the logic and the ring's layout, runs `make test` and then `signoff run` on every configuration in signoff/ (signoff/adc.toml and signoff/epc_ring.toml, each beside its locked limits). Open items stand in signoff/pending, which CI prints. `make layout` needs a Python with the klayout module (`PYTHON_EXE`, else python3).

While designing, one bench at one corner runs with `signoff sim signoff/adc.toml BENCH --corner tt`. `python3 scripts/ring_split.py --corner slow_cold` splits the comparator offset by device class (doc/notes/epc_ring.md).

## Bench run times

From the clean-clone run of `.ci/run` at commit 577a399 on 8 cores: 47.7 minutes in all and 241 core-minutes of user time, nearly all of it `signoff run signoff/adc.toml`, while other simulations shared the machine. The per-run figures are wall times of each run folder under that load, so they add up to more than the user time:

| bench | runs in CI | one run (min) | wall minutes in CI, summed |
|---|---|---|---|
| comparator_offset | 90 | 1.1 | 96.5 |
| adc_ramp (9 conversions) | 3 | 27 to 32 | 90.5 |
| adc_ends (5 conversions) | 3 | 17 to 19 | 53.5 |
| adc_power (10 conversions) | 1 | 34.2 | 34.2 |
| comparator_energy | 4 | 5.2 to 5.6 | 21.5 |
| sampling | 4 | 3.6 to 4.2 | 15.5 |
| logic_cosim, cdac_weights, comparator_noise, switch | 3, 90, 3, 4 | under 1 | 5.7 |
| signoff/epc_ring.toml (DRC, LVS, extraction, noise, fault) | 1 | under 1 | 1 |

The timing benches (comparator_offset and comparator_energy) run at gear, reltol 1e-3 and a 5 ps maximum step, which holds their figures within 2% of a 2.5 ps step at every corner (doc/notes/timing_convergence.md). The converter decks keep reltol 1e-3 with the default step, which read the same +-0.5 LSB codes as a 5 ps step (512 and 511 at tt, 87 against about 20 minutes of one core). The whole run is set by the converter benches and the 90 offset samples. A second clean-clone run at commit b9917f1 (docs changed only) took 39.6 minutes on an otherwise idle machine, with 260 core-minutes of user time and the same figures. On a machine of 2 cores that is about 130 minutes, over the 120-minute CI limit, so the converter benches or the offset row must be made cheaper before CI can run on such a machine.

## Documents

| file | content |
|---|---|
| doc/design_review.rst | findings of the design reviews, with their fixes and the benches that cover them |
| doc/notes/ | one note a design failure or study, with its figures and the runs that made them |
| doc/crossings.md | each block's shortest bench at the crossings, written by scripts/crossings.py (`make crossings`) |
| doc/epc_ring_layout.png | the drawn ring, made by layout/plot_epc_ring.py from build/gds |
| layout/ | the ring's layout script (klayout.db and the kit's PCells) and its plot |
| analog/ | one SPICE subcircuit a block |
| benches/ | ngspice decks, one a bench |
| rtl/ | conversion logic (adc_logic, sar_ctrl, lap_limit) |
| scripts/ | measurements (Python), gen_cdac.py, which writes analog/cdac.spice, crossings.py, and ring_split.py, the offset split by device class |
| tests/ | pytest tests of the scripts, the RTL testbenches in tests/rtl, and the planted faults' patches in tests/faults |
