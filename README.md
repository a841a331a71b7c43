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

Two runs of `.ci/run` on clean clones (commits 14858f6 and e8346c9) gave the same figures and ended SIGNOFF OPEN: 17 of the 28 rows pass, and every other row stands in signoff/pending with its reason. No figure is signed off, and every figure below is from the schematic with estimated wire loads, because no block is drawn yet. "Transistors" means the whole converter in ngspice with every analog block as transistors and the logic as RTL in Icarus through d_cosim. Corners are written tt / slow_cold / fast_hot.

| row | limit | figure | source | status |
|---|---|---|---|---|
| offset_sigma | at most 4 mV, extracted | 9.0 / 17.4 / 5.4 mV (29 of 30 samples at slow_cold) | comparator_offset, schematic, 30 samples | pending |
| noise | at most 900 uV rms, extracted | 182 / 206 / 193 uV, estimate from .noise | comparator_noise, schematic | met on the schematic |
| energy_ratio | at least 10, extracted | 10.79 / 10.55 / 11.79 | comparator_energy, schematic | met on the schematic |
| dnl | at most 0.8 LSB | 0.32 LSB worst of 30 samples at each corner | cdac_weights, scratch run (the bench is refused, see pending) | pending |
| sndr | at least 54 dB | none | the model is not built | pending |
| power | at most 30 uW at tt | 15.81 uW (vdd 12.56, vref 3.25) | adc_power, transistors | met |
| sinad_typical | at least 50 dB at tt | 64.7 dB, 9 codes | adc_power, transistors | met |
| ramp | at most 2 LSB | 0.43 / 1.00 / 0.57 LSB | adc_ramp, transistors | met |
| model_agreement | at most 1 LSB | none | the model is not built | pending |
| logic rows (6) | | none | the logic bench, reset bench and flow are not built | pending |

Project rows, from the same run:

| row | budget | figure | bench |
|---|---|---|---|
| span | 0 to +1% | +0.58 / +0.70 / +0.38% | sampling |
| charge_nonlinearity (sampled charge, read near balance) | at most 0.25 LSB | 0.062 / 0.068 / 0.059 LSB | sampling |
| dac_settling (MSB step, 31 ns) | at most 0.1 LSB | 0.005 / 0.0005 / 0.032 LSB | sampling |
| droop (one input at 0 V, 937.5 ns) | at most 0.25 LSB | 0.004 / 0.001 / 0.235 LSB | switch |
| device_voltage | at most 1.65 V | 1.61 / 1.58 / 1.62 V | switch |
| track_settling (12 time constants) | at most 0.0028 LSB | 0.00001 / 0.0007 / 0.0006 LSB | switch |
| midscale (+-0.5 LSB) | at most 1 LSB | 0 / 0 / 0 LSB | adc_ends |
| range_ends (code centres of 2 and 1021 at a rail) | 0 | 0 / 0 / 0 (codes 5, 1018 / 6, 1017 / 5, 1018) | adc_ends |
| fit_code_error | at most 1 LSB at tt | 0 LSB | adc_power |
| midscale_sample | at most 0.5 LSB at tt | 0.26 LSB | adc_power |
| logic_cosim_code, logic_cosim_reset | 960, 1 | 960, 1 | logic_cosim |

Comparator, comparator_energy bench in the same run (the crossing ff, 85 C, 1.08 V from `signoff sim signoff/dev_ring.toml comparator_energy --corner fast_hot --at vdd=1.08` on the same ring and sampler, outside CI):

| corner | lap time (ns) | energy a lap (fJ) | fixed energy (fJ) | energy ratio |
|---|---|---|---|---|
| tt | 1.44 | 111 | 141 | 10.79 |
| slow_cold | 2.14 | 90 | 119 | 10.55 |
| fast_hot | 1.18 | 143 | 245 | 11.79 |
| ff, 85 C, 1.08 V | 1.37 | 91 | 133 | 7.98 (unmet, listed) |

The power run converts a -1 dBFS tone at 444.4 kHz (4/9 of the sample rate), after one dropped conversion, and reads codes 511 667 220 904 65 958 119 803 357. The ring ran 112.4 laps a conversion. vdd delivered 12.56 uW and vref 3.25 uW (DAC and common-mode lift charge). The benches do not split vdd by block. The comparator bench's energy a lap and fixed energy at tt would give 13.9 uW for 112.4 laps and ten comparisons, more than the whole vdd draw, so the ring and sampler take nearly all of it, and the sampling switches, the delay gates, the lift gates and the compensation blocks share the rest. Their own share has not been measured.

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

From the clean-clone runs of `.ci/run` on 8 cores: 33.9 minutes in all at commit 14858f6 and 32.6 at e8346c9, nearly all of it `signoff run`. The per-bench times are from the first. Per run, at tt:

| bench | runs in CI | one run at tt | core-minutes in CI |
|---|---|---|---|
| adc_power (10 conversions) | 1 | 30.7 min | 30.7 |
| adc_ramp (9 conversions) | 3 | 27.5 min | 83.8 |
| adc_ends (5 conversions) | 3 | 15.2 min | 46.6 |
| sampling | 3 | 3.1 min | 10.3 |
| comparator_offset | 90 | 13 s | 18.5 |
| comparator_energy | 3 | 58 s | 3.0 |
| logic_cosim | 3 | 38 s | 1.8 |
| comparator_noise | 3 | 7 s | 0.4 |
| switch | 3 | 12 s | 0.5 |

The converter decks run with reltol 1e-3, which gave the same codes as 1e-4 in half the time (doc/notes/converter_reltol.md). One conversion costs about 3 core-minutes while the machine is fully loaded, so the whole run is set by adc_power and the adc_ramp corners, about 31 minutes.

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
