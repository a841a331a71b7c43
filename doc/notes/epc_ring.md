# Edge-pursuit comparator ring

The ring is nand1, c0 to c7, nand2 and c8 to c15, closed from c15 back to nand1. The edge launched by nand1 is slowed only on the falling outputs of c1 c3 c5 c7 c8 c10 c12 c14, whose starving gates are on vinp. The edge launched by nand2 meets only the other eight cells, on vinm. When vinp is above vinm the nand1 edge overtakes, and the ring settles with c3 low and c11 high (Edge-Pursuit Comparator paper, Section II).

## Cell sizes

| device | W/L (um) | reason |
|---|---|---|
| pull-up PMOS | 0.3/0.13 | fast rise, so more of the lap depends on the input |
| switching NMOS | 0.15/0.13 | minimum, its source diffusion merged with the starving drain |
| starving NMOS | 0.76/0.87 | W·L = 0.66 um2 for a 2.5 mV offset sigma |
| NAND | 0.3/0.13 pull-ups, 0.3/0.13 stack | matches the cell |
| reset devices | 0.15/0.13 | every ring node, least load |
| foot NMOS | 0.15/0.2 | shared source resistance, see below |
| tap inverters | PMOS/NMOS widths 0.15/0.15, then 0.3/0.15, L 0.13 | least crowbar on the slow starved fall |
| wire estimate | 0.5 fF a node | |

The switching devices are a third of the first cut's widths or less, and the starving current was lowered with the node capacitance to keep the lap time. The starving device is no longer than 0.87 um, because longer devices (1.32 um and more, A7 and D1 to D3 below) made both 0.5 LSB comparisons collapse well before the lap limit at fast_hot, which cut the energy ratio there to 4.8.

## Foot

All sixteen starving sources meet at one foot, and the foot device is weak on purpose. Both racing edges pull through it at the same time, so the foot rises with their sum (0.14 V at tt, 0.20 V at fast_hot, from scratch runs of the bench with the foot voltage saved). This lowers the common overdrive while the difference of the two currents sees no source resistance, as in the tail of a differential pair, so the 64 LSB collapse is faster. The foot also damps the lap time at fast_hot. With the foot at 0.20 V and Vt = 0.19 V at that source bias (PSP operating point, ff, 85 C, L = 0.87 um), the overdrive at fast_hot is 0.36 V. The first cut's foot sat about 10 mV above vss, which left 0.57 V of overdrive by the same measure.

While arm is low, XMFP holds the foot at vdd and every node is high, so no starving channel forms during sampling.

## Control

| arm | start | ring |
|---|---|---|
| low | any | every node high, foot at vdd, no starving channel |
| high | low | reset pattern: NAND outputs 1, even cells 0, odd cells 1 |
| high | high | reset devices off, both edges race |

Both NANDs take `arm & start` (run) as their start input, and the same net turns off the pull-up reset devices. Run and hold switch once each comparison, so their NAND, inverter and NOR are minimum devices of our own rather than kit cells. tap_y is c3 and tap_x is c11, each through a pair of minimum inverters. Both nodes are high while disarmed and in the reset pattern, so arming makes no lap edge.

## Sampler

The sampler clocks phase on tap_y gated by start, samples tap_x, and gives level and lap through inverter pairs. Because both taps are high in reset, the clock edge made by start itself loads phase with 1. The clock gate and the static master-slave flop are minimum devices of our own. The kit AND and flop drew about 40 fC a lap through their clock buffers, and the whole sampler drew 65 fC of the 132 fC a lap in attempt A1. With its own devices it drew about 26 fC a lap in attempt A2, much of it into the 5 fF wire estimates that the bench puts on level and lap.

## Results

Schematic, comparator_energy bench, run by `signoff sim signoff/dev_ring.toml comparator_energy --corner CORNER` (the crossing with `--corner fast_hot --at vdd=1.08`).

| corner | lap time (ns) | e (fJ a lap) | F (fJ) | energy ratio | E at 0.5 LSB (fJ) | E at 64 LSB (fJ) | wrong bits |
|---|---|---|---|---|---|---|---|
| tt | 1.41 | 95.9 | 113.6 | 9.79 | 2342 | 239 | 0 |
| slow_cold | 2.16 | 77.9 | 89.9 | 9.83 | 1886 | 192 | 0 |
| fast_hot | 1.13 | 123.7 | 141.2 | 9.71 | 2989 | 308 | 0 |
| ff, 85 C, 1.08 V | 1.33 | 78.8 | 107.1 | 7.02 | 1989 | 283 | 1 |

e is the supply charge over ten whole laps of a 0.5 LSB slot times vdd over ten, and F is the energy of that slot less 24 e, the larger of both signs for each.

Met: e and F below 0.15 pJ at tt, the lap time window (2.16 ns at slow_cold, 1.13 ns at fast_hot), the starving W·L, the overdrive at fast_hot and the bits at the three corners. Not met: at the ff, 85 C, 1.08 V crossing the -0.5 LSB slot halted with phase high, so its bit was 1. The flop samples tap_x a few tens of picoseconds late, which at that crossing outweighs the drift of 0.5 LSB over 24 laps (see the note Phase read wrong at the ff, 85 C, 1.08 V crossing). The same design with a 0.15/0.3 um foot (G1) read every bit right there. Also not met: the energy ratio is below the limit of 10 at every corner and well below it at the crossing, and the target of 13 is out of reach with this cell. The 64 LSB comparison still costs about 1.3 laps beyond F, against 0.8 in the first cut. The stronger pull-up of the first cut gave a faster collapse (M1 reached 12.4 at fast_hot with a 0.5 um pull-up and e = 154 fJ there), but the lap at slow_cold then exceeded 2.2 ns.

## Attempts on a leaner ring

The first cut took e = 0.28 pJ a lap and F = 0.38 pJ a comparison at tt. Each attempt below changes the one before it unless it says otherwise. Unless a row names signoff, it was run with `ngspice -b` on a copy of the comparator_energy deck, under the header that `signoff sim` writes for the corner, with the sampler on a second ammeter inside the ring's supply. In those rows e is the larger of the two fine slots' ten-lap charge times vdd over ten, and F is the larger fine-slot energy less 24 e. "Early" means a 0.5 LSB comparison collapsed before the lap limit fired.

| attempt | change | corner | lap (ns) | e (fJ) | F (fJ) | ratio | result |
|---|---|---|---|---|---|---|---|
| A1 | cell pull-up 0.3 um, switch 0.22 um, starving 0.5/1.32 um, wire 0.5 fF, foot 1.5 um, own minimum tap inverters and output buffers, kit clock gate and flop kept | tt | 1.44 | 158 | 191 | 9.71 | the sampler drew 65 fC of the 132 fC a lap |
| A2 | pull-up 0.2 um, switch 0.15 um with its source merged into the starving drain, own clock gate and static flop of minimum devices | tt | 1.21 | 94 | 106 | 8.75 | sampler 26 fC a lap, and 64 LSB now costs 1.7 laps beyond full scale, not 1.1 |
| A3 | switch moved below the starving device, starving 0.42/1.6 um, pull-up 0.2 or 0.15 um | tt | 3.40, 3.60 | 163, 167 | - | - | rejected: the limit did not fire within the window and e rose |
| A4 | A2 with a weak shared foot, 0.15/0.3 or 0.15/0.6 um | tt | 1.82, 2.38 | 87, 89 | 120, 114 | 9.68, 10.50 | the shared foot speeds the 64 LSB collapse |
| A5 | starving 0.66/1.0 um, foot 0.15/1.0 or 0.15/0.6 um | tt | 2.78, 2.11 | 85, 86 | -, 117 | 8.59, 9.08 | early with the longer foot |
| A6 | starving 0.5/1.32 um, foot 0.15/0.45 um, pull-up 0.15 or 0.2 um | tt | 1.89, 2.10 | 85, 88 | 116, 118 | 10.21, 10.57 | |
| A7 | starving 0.4/1.65 um, pull-up 0.15 um, foot 0.15/0.3 um, or 0.35/1.9 um with foot 0.15/0.2 um | tt | 1.83, 1.77 | 87, 88 | 113, - | 11.04, 9.33 | early with 0.35/1.9 um |
| A7 in signoff | A7 with the NAND pull-ups at 0.15 um, `signoff sim signoff/dev_ring.toml comparator_energy --corner tt` | tt | 1.81 | 86.3 | 76.6 | 10.87 | bits right |
| A7 in signoff | same, `--corner slow_cold` | slow_cold | 2.71 | 69.5 | - | 10.9 | failed: 24 laps do not fit in the window, the limit never fired, slot 3 read 0 |
| A7 | same | fast_hot | - | - | - | 4.77 | failed: early in both fine slots |
| A8 | A7 with 100 fF cap_cmim on the foot | tt, fast_hot | 1.80, - | 86, - | 112, - | 10.64, 4.70 | no help, removed |
| D1 | A7 ring and sampler, foot back to 1.5 um, first-cut cell and NAND | fast_hot | 1.21 | 246 | 278 | 12.89 | runs to the limit |
| D2 | A7 with foot 1.5 um, cell pull-up 0.15, switch 0.15, starving 0.5/1.32 um | fast_hot | 0.78 | 117 | - | 6.78 | early |
| D3 | first-cut cell with starving 0.5/1.32 um, foot 1.5 um | fast_hot | 2.09 | 278 | - | 9.23 | early |
| D4 | first-cut starving 0.805/0.82 um with pull-up 0.3 and switch 0.22 um, foot 1.5 um | fast_hot | 0.77 | 134 | 329 | 7.25 | runs to the limit |
| Y1 | starving 0.66/1.0 um, pull-up 0.3, switch 0.22 um, foot 0.15/0.3 um | fast_hot | 1.60 | 131 | 153 | 10.83 | runs to the limit, foot at 0.22 V |
| Y1 | same | tt | 1.90 | 99 | 134 | 9.76 | foot at 0.16 V |
| Y1 | same | slow_cold | 2.76 | 80 | - | 8.96 | failed: the limit never fired |
| Y2 | Y1 with foot 1.5 um | fast_hot | 0.87 | 136 | 230 | 8.74 | runs to the limit, lap too short |
| W1 | starving 0.7/0.94 um, pull-up 0.2 um, switch 0.15 um, foot 0.15/0.3 um, own minimum gates for run and hold | slow_cold | 2.31 | 72 | 82 | 9.76 | lap too long |
| W1 | same | fast_hot | 1.25 | 115 | 125 | 9.65 | |
| W2 | W1 with starving 0.8/0.83 um and foot 0.15/0.5 um | slow_cold | 2.57 | 71 | - | 9.55 | failed: the limit never fired |
| W2 | same | fast_hot | 1.52 | 116 | 122 | 9.67 | foot at 0.29 V |
| M1 | pull-up 0.5 um, switch 0.22 um, starving 0.805/0.82 um, NAND 0.5/0.44 um, foot 0.15/0.3 um | fast_hot | 1.76 | 154 | 174 | 12.40 | a stronger pull-up speeds the 64 LSB collapse |
| M1 | same | slow_cold | 2.90 | 92 | - | 10.02 | failed: the limit never fired |
| M2 | M1 with foot 0.15/0.2 um | slow_cold | 2.62 | 93 | - | 9.97 | failed: the limit never fired |
| M3 | M1 with starving 0.9/0.74 um | slow_cold | 2.81 | 92 | - | 9.46 | failed: the limit never fired |
| R1 | M1 with the foot as a 1 um switch and a 5 kohm rppd resistor | slow_cold | 2.61 | 93 | - | 10.02 | failed: the limit never fired |
| R1 | same | fast_hot | 1.43 | 152 | 172 | 11.67 | |
| W1 | starving 0.76/0.87 um | slow_cold | 2.25 | 72 | 83 | 8.92 | lap still too long |
| W1 | same | fast_hot | 1.20 | 114 | 126 | 9.51 | |
| G1 | pull-up and NAND pull-ups 0.3 um, starving 0.76/0.87 um, foot 0.15/0.3 um, in signoff | tt | 1.61 | 94.6 | 113.2 | 9.82 | bits right |
| G1 | same, `--corner slow_cold` | slow_cold | 2.37 | 77.2 | 87.8 | 9.89 | lap too long, bits right |
| G1 | same, `--corner fast_hot` | fast_hot | 1.34 | 124.3 | 165.5 | 9.93 | bits right |
| G1 | same, `--corner fast_hot --at vdd=1.08` | ff, 85 C, 1.08 V | 1.52 | 77.7 | 100.9 | 7.11 | bits right |
| G2 | G1 with foot 0.15/0.25 um | slow_cold | 2.27 | 77 | 89 | 9.88 | lap too long |
| G3 | G1 with foot 0.15/0.2 um, the design above | all | | | | | see Results |
| P1 | G3 with the flop sampling level instead of tap_x | fast_hot, ff, 85 C, 1.08 V | - | 118, 73 | 221, 109 | 9.50, 6.29 | fast_hot bits right, at the crossing +0.5 LSB read 0, not kept |
| P2 | G3 with tap_x into the flop through a copy of the clock gate, inverter and their loads | fast_hot, ff, 85 C, 1.08 V | - | 127, 79 | 244, 115 | 9.64, 6.40 | fast_hot bits right, at the crossing +0.5 LSB read 0, not kept |
