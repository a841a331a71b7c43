# satedge datasheet

satedge is a fully differential 10-bit, 1 MS/s successive-approximation ADC hard block on IHP SG13G2 sg13_lv devices, made for the baseband of a low-power narrowband receiver. Two bootstrapped switches sample the input on the top plates of two binary cap_cmim arrays. An edge-pursuit comparator, a ring of sixteen current-starved inverters closed by two NAND gates, decides one bit per slot: the input sets which of two injected edges overtakes the other. Synthesisable SystemVerilog logic runs the 16-cycle frame on both clock edges and stops each comparison after 24 laps. The bit is the settled ring level after a collapse and the phase arbiter's output when the lap limit fired.

## Ports

| port | direction | description |
|---|---|---|
| vinp, vinn | analog in | differential input, 0 to 1 V a side about 0.5 V common mode (2 Vpp differential full scale) |
| vref | analog in | reference, 1.00 V, decoupled on chip with 13.5 pF |
| vdd | supply | analog supply, 1.08 to 1.32 V |
| vdd_dig | supply | logic supply, 1.08 to 1.32 V |
| vss | supply | ground |
| clk | in | 16 MHz conversion clock, both edges used |
| rst_n | in | asynchronous reset, active low |
| data[9:0] | out | output word, offset binary, 512 at zero differential input |
| valid | out | data holds a conversion; low through the first frame after reset |

## Operating conditions

| condition | value |
|---|---|
| supply (vdd, vdd_dig) | 1.08 to 1.32 V, 1.20 V typical |
| temperature | -40 to 85 C |
| reference | 1.00 V |
| LSB | 1.953 mV differential |
| sample rate | 1 MS/s (16 MHz clock) |
| corners judged | tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives), fast_hot (ff, 1.32 V, 85 C, bcs passives) |

## Frame timing

A conversion takes 32 half-cycles of 31.25 ns. Slots run MSB first, slot 0 giving bit 9.

| half-cycles | action |
|---|---|
| 0 to 1 | track (62.5 ns), ring disarmed |
| end of 1 | sampling instant (falling edge of track) |
| 2 | slot 0 reset: arm, the common-mode lift (bot0 up to vref, bot5 and bot7 down to vss, which puts the comparator at about 0.65 V) and the compensation group are released after both switch gates are low |
| 2 + 3k (k > 0) | slot k reset: bit of slot k-1 captured, DAC updated, start low |
| 3 + 3k to 4 + 3k | slot k comparison window (62.5 ns), start high until a collapse or the lap limit |
| end of 31 | bit 0 captured, data and valid updated, next track begins |

The lap counter is cleared while the window is closed. 24 laps at the slowest lap time (2.009 ns at slow_cold) take 48.2 ns, inside the 62.5 ns window, so the lap limit always fires before the closing edge. The logic's own timing at the slow and fast library corners, with clk and lap as asynchronous clocks and lap at the 0.8 ns floor, is given below.

## Results

Every figure below is from the clean-clone run of `.ci/run` at commit f24d505 (`signoff run signoff/adc.toml` and `signoff run signoff/epc_ring.toml`), unless its row names another run. Corners are written tt / slow_cold / fast_hot. "Transistors" is the whole converter in ngspice with the logic as RTL through d_cosim, its outputs driving the core through a model of the kit's sg13g2_buf_1. "Model" is the real-number model with that run's block parameters at the same corner and sample. The comparator ring is extracted from its layout in every simulation, and the other blocks are schematic.

| figure | limit | tt / slow_cold / fast_hot | source |
|---|---|---|---|
| resolution | 10 bits | 10 bits, no missing code in the model's ramp | RTL, model |
| SNDR, -1 dBFS tone at 497.8 kHz | at least 54 dB | 60.67 / 60.69 / 60.62 dB mean, 60.41 / 60.44 / 60.42 dB worst of 10 samples | model |
| SFDR, same tone | at least 68 dB (stretch) | 79.2 / 78.4 / 78.8 dB mean, 76.1 / 75.5 / 74.9 dB worst | model |
| SINAD, -1 dBFS tone at 444.4 kHz, 9 conversions | at least 50 dB at tt | 62.6 dB at tt | transistors |
| power at 1 MS/s, reference included, logic excluded | at most 30 uW at tt | 24.78 uW at tt (vdd 20.81, vref 3.97) | transistors |
| DNL at the major carries | at most 0.8 LSB | 0.335 LSB worst of 30 samples a corner | schematic array |
| DNL and INL over every code | | 0.25 LSB and 0.19 LSB at tt, sample 1 | model (`make datasheet`) |
| ramp error from the endpoint line, 8 points from the code centre of 2 to that of 1021 | at most 2 LSB | 0.63 / 0.26 / 0.50 LSB | transistors |
| model against transistors, same 8 points | at most 1 LSB | 1 / 0 / 1 LSB, 7 / 8 / 5 codes equal | model and transistors |
| codes at +0.5 and -0.5 LSB | within 1 LSB | 512 and 511 at every corner | transistors |
| codes at the code centres of 2 and 1021 | not at a rail | 6 and 1018 / 7 and 1016 / 4 and 1019 | transistors |
| comparator offset sigma | at most 4 mV | 1.96 / 1.91 / 2.03 mV, and 3.15 mV at ff, 85 C, 1.08 V, 30 samples each | extracted ring |
| comparator input-referred noise | at most 900 uV rms | 62.7 / 48.4 / 73.2 uV | extracted ring, .noise estimate |
| comparison energy ratio, 0.5 LSB over 64 LSB | at least 10 | 14.94 / 15.94 / 11.31, and 11.62 at ff, 85 C, 1.08 V | extracted ring |
| ring lap time | 0.8 to 2.2 ns | 1.443 / 2.009 / 1.250 ns, and 1.300 ns at ff, 85 C, 1.08 V | extracted ring |
| span over 1.00 V, of the sampled charge (held top plates against the MSB step) | 0 to +1% | +0.48 / +0.82 / +0.15 % | sampling bench, schematic |
| span over 1.00 V, of the converter: (1021 - 2)/(code read at 1021 - code read at 2) - 1 | 0 to +1% | +0.69 / +0.99 / +0.39 % | transistors (the codes read at the code centres of 2 and 1021, above) |
| hold droop over 937.5 ns | at most 0.25 LSB | 0.004 / 0.0001 / 0.243 LSB | schematic switch |
| sampled kT/C noise, differential | | 52.8 / 44.5 / 60.6 uV rms | array capacitance of the model's block runs |
| ring area | | 603.1 um2, DRC clean, LVS match | drawn ring |

Every row above is met, the converter's span as far as two whole codes tell: each code gives the converter's transfer only to within half a code, so the figure is good to about 0.1% (one code in 1012), and at slow_cold it may lie just above +1%. No sign-off row checks the converter's span, and adc_ramp does not run at ff, 85 C, 1.08 V. Open in signoff/pending: the planted switch_dummy fault, which the droop row no longer catches at the 0.65 V comparator common mode, and the CI budget. The hold droop at fast_hot has 0.007 LSB of margin. The supply is not split between blocks, and the logic's power is not simulated.

## Logic timing

The conversion logic was taken through the kit's stock OpenROAD flow and timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, one corner at a time, with a 5% derate on every delay. clk is a 62.5 ns clock used on both edges. lap, the ring's buffered tap, clocks the Johnson lap counter and is constrained at 0.8 ns, the fastest lap of any corner or crossing. The two clocks are asynchronous, and the clear of the lap flops by window is timed as a clear arc.

| figure | limit | value |
|---|---|---|
| routing DRC violations | 0 | 0 |
| setup slack, slow library | at least 0 ns | 0.134 ns (lap counter's halt decode at the 0.8 ns lap) |
| hold slack, slow library | at least 0 ns | 0.231 ns |
| setup slack, fast library | at least 0 ns | 0.526 ns |
| hold slack, fast library | at least 0 ns | 0.077 ns (phase input to data[0]) |
| standard cells | | 775 cells, 13537 um2 of cell area in a 28421 um2 core |
| failures of the self-checking logic testbench | 0 | 0 |
| unknown outputs after reset | 0 | 0 |

## Plots

The plots are made by scripts/datasheet_plots.py (`make datasheet`) from the run folders of the run above.

![Model spectrum](model_spectrum.png)

The model's output spectrum at tt, mismatch sample 1, for 4096 samples of a -1 dBFS tone at 497.8 kHz.

![Model DNL and INL](model_linearity.png)

DNL and INL of the model with the same parameters, from a ramp of 16 steps a code over every code and 16 codes past each end of the range.

![Transistor ramp against the model](ramp_model.png)

Codes of the transistor converter and of the model on the eight ramp inputs, each against the ideal code, at the three corners.

![Comparison energy against input](comparison_energy.png)

Energy of one comparison against the input's distance from the trip point, from the eight comparisons of the energy bench at each corner. The 0.5 LSB comparisons run to the lap limit at tt and slow_cold, and collapse a little before it at fast_hot.

![Comparator ring layout](epc_ring_layout.png)

The drawn comparator ring, 603.1 um2.
