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
| 2 | slot 0 reset: arm, the common-mode lift (bot0) and the compensation group are released after both switch gates are low |
| 2 + 3k (k > 0) | slot k reset: bit of slot k-1 captured, DAC updated, start low |
| 3 + 3k to 4 + 3k | slot k comparison window (62.5 ns), start high until a collapse or the lap limit |
| end of 31 | bit 0 captured, data and valid updated, next track begins |

The lap counter is cleared while the window is closed. 24 laps at the slowest lap time (RESULT_LAP_SLOW ns at slow_cold) take RESULT_LIMIT_NS ns, inside the 62.5 ns window, so the lap limit always fires before the closing edge. The logic's own timing at the slow and fast library corners, with clk and lap as asynchronous clocks and lap at the 0.8 ns floor, is given below.
