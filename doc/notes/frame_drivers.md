# Frame drivers in place of the kit buffers

The converter frame (benches/converter_frame.inc) stood 42 sg13g2_buf_1 cells between the logic
and the core: 37 on the logic's outputs (track, arm, start, ctl_p0..16, ctl_n0..16), three as
loads on the sampler's outputs and two on the clock and reset. They held about 170 of the
converter deck's 540 transistors, and every device is evaluated at every time step of the ring's
laps, so they cost a large share of each conversion while standing only for cells that the
logic's own flow chooses.

We replaced them with a model of the same cell (benches/frame_drivers.inc):

- each output is a digital delay, a dac_bridge with a linear edge and a series resistance equal
  to the mean of the cell's output resistance high and low;
- each input (clk, rst_n, phase, level, lap) sees the cell's input capacitance, and its
  adc_bridge switches at half supply after the cell's delay.

Every delay and edge is set, because XSPICE bridges default to 1 ns. The five delay gates, the
arm gate and the lift gates inside adc_core stay kit cells, because they are part of the block.

## Fit

`scripts/frame_driver.py --fit`, run once at each corner with the header and netlist of a
`signoff sim signoff/adc.toml frame_driver` run, drives the heaviest core input (a 128-unit
bottom-plate driver with its 128-unit array share) and the lightest (the ring's start, with the
sampler) from one digital event with the kit cell and with the model. It starts the resistance
at the mean of the kit cell's output resistance high and low (measured with a 10 uA step on an
output held high and one held low), scales the model's edges and moves its delays until the mean
of both loads agrees, and then fits the delays, the edges and the resistance together by least
squares on both loads.

| corner | delay rise / fall (ps) | edge rise / fall (ps) | resistance (ohm) | input delay (ps) | input capacitance (fF) |
|---|---|---|---|---|---|
| tt | 95.5 / 105.7 | 33.46 / 20.32 | 3035 | 61.0 | 2.80 |
| slow_cold | 116.8 / 129.8 | 44.55 / 30.43 | 4489 | 87.4 | 2.66 |
| fast_hot | 82.78 / 87.33 | 28.23 / 21.67 | 2240 | 45.1 | 2.93 |

The resistance is an effective one for the switching edge, two to three times the kit cell's
resistance at the rails. The first fit took the resistance from the rails and a slow bridge edge
(tt 51.9 / 40.8 ps, 1360 ohm), which matched both loads within 1.7 ps of delay and 0.6 ps of edge
on the ring of attempt O9a. The compact ring layout and the 0.65 V comparator lightened the ring's
start: in the clean-clone CI run at commit af15a3b the kit cell's edge on it fell from 43.4 to
34.8 ps at tt, while the model's, set mostly by its slow bridge edge, fell only from 43.6 to 42.6
ps, so frame_driver_edge read 7.81 / 11.53 / 5.03 ps against its 5 ps. A faster bridge edge behind
a larger resistance follows the load as the cell does. The delays and edges were taken from the
fit's iterate when it was stopped, checked by a run of the model deck at each corner (edge within
2.2 ps and delay within 3.8 ps); the slow_cold rise delay was then moved by the mean rise error
(-2.3 ps). The figures of the sign-off run are in the README.

The delays include the 100 ps edge of the bridge that fed each kit cell before. The frame picks
the corner's set from the supply, since the converter benches run at the three corners only.
The frame_driver bench checks the model against the kit cell at every corner in every sign-off
run (rows frame_driver_delay, frame_driver_edge, frame_input_delay, frame_input_capacitance).

## Kit cells against the model

The same adc_ramp deck (the eight-point ramp with the range ends and mid-scale) was run through
`signoff sim signoff/adc.toml adc_ramp --corner C` from two copies of the tree, one with the
kit buffers (the frame of commit b0789ba) and one with the model, all six runs side by side on
8 cores. The converter deck's time is from its deck file to its log:

| corner | codes, kit buffers | codes, model | converter deck, kit buffers | converter deck, model |
|---|---|---|---|---|
| tt | 5 1017 511 890 133 637 386 512 | the same | 1539 s | 895 s |
| slow_cold | 7 1016 511 889 134 637 386 512 | the same | 1605 s | 900 s |
| fast_hot | 4 1019 511 892 131 637 385 512 | the same | 1351 s | 806 s |

Every code is the same, and a conversion costs 40 to 44% less. The whole bench, block runs
included, took 30.2 / 31.6 / 27.1 core-minutes with the kit buffers and 18.5 / 18.9 / 17.1 with
the model (user time of `signoff sim` under /usr/bin/time).

adc_power at tt with the model read 24.62 uW (vdd 21.35, vref 3.27), SINAD 64.71 dB and the
mid-scale sample 0.26 LSB in the clean-clone CI run at c8851bc, against 24.50 uW (vdd 21.23),
64.7 dB and 0.26 LSB with the kit buffers in the CI run at ee795d9. Where the 0.12 uW more on
vdd comes from was not traced; the kit buffers sat on vdd_dig, which the power figure never held.

## Sampling bench

The sampling bench drove its 37 controls from sources with 100 ps edges through the same kit
buffer, with three more as loads on the sampler's outputs. Its controls now reach the core
through the model's output resistance from those sources, and the sampler's outputs see the
model's input capacitance. `signoff sim signoff/adc.toml sampling --corner C` before and after,
the three corners each with a run at 1.08 V beside it:

| corner | span (%) | charge nonlinearity (LSB) | DAC settling (LSB) | run (min), before / after |
|---|---|---|---|---|
| tt | 0.6076 / 0.6076 | 0.0235 / 0.0233 | 0.006 / 0.006 | 3.4 / 2.1 |
| slow_cold | 0.8718 / 0.8717 | 0.0319 / 0.0317 | 0.0011 / 0.0011 | 3.9 / 2.1 |
| fast_hot | 0.2356 / 0.2356 | 0.0184 / 0.0182 | 0.0372 / 0.0372 | 3.5 / 2.0 |

The release margin and the compensation gap moved by less than 1 ps. Run times are from the
run folders, six runs side by side each time; in the loaded CI run before the change a sampling
run took 4.4 to 5.1 minutes.
