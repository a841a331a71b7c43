# Edge-pursuit comparator ring

The ring is nand1, c0 to c7, nand2 and c8 to c15, closed from c15 back to nand1. The edge launched by nand1 is slowed only on the falling outputs of c1 c3 c5 c7 c8 c10 c12 c14, whose starving gates are on vinp. The edge launched by nand2 meets only the other eight cells, on vinm. When vinp is above vinm the nand1 edge overtakes, and the ring settles with c3 low and c11 high (Edge-Pursuit Comparator paper, Section II).

## Cell sizes

| device | W/L (um) | reason |
|---|---|---|
| pull-up PMOS | 1.2/0.13 | a wider pull-up raises the drift gain (10.5 to 12.9 ps a lap per LSB at ff, 85 C, 1.08 V in the split), which scales down every trip-point offset; at 0.8 um its mismatch was the largest share of the offset there (the note Offset at ff, 85 C, 1.08 V) |
| switching NMOS | 0.8/0.2 | its threshold was the largest offset; at 0.2 um its lower threshold keeps the starving drain high enough to saturate the starving device |
| starving NMOS | 1.8/0.64 | W·L = 1.15 um2 at a 0.65 V gate; wide and short for a high gm/I, so every device off the starving path weighs less (attempt C1d below), 2.0 mV of the offset at slow_cold and 2.0 mV at ff, 85 C, 1.08 V by the split |
| NAND | pull-ups 1.8/0.13 (input) and 0.4/0.13 (start), stack 1.5/0.13 | the input pull-up and the stack time the returns; the input pull-up is wide for its mismatch at 1.08 V (its share 0.63 to 0.47 mV in the split), and the stack keeps its ratio to it for the NAND's trip point, which was not simulated alone (the stack's own share stayed at 1.0 mV); the start pull-up acts only at injection and reset |
| reset devices | 0.15/0.13 | every ring node, least load |
| foot NMOS | 1.0/0.2 | shared source resistance, sets the lap |
| tap inverters | PMOS/NMOS widths 0.15/0.15, then 0.3/0.15, L 0.13 | least crowbar on the slow starved fall |

These sizes come from the offset split and the resizing attempts below (attempt O9), with the starving devices of the margin levers (attempt C1d) at the lower comparator common mode, and the pull-ups and NANDs of the offset repair at ff, 85 C, 1.08 V (attempt G10 of that note). The ring is drawn (see the note on the ring layout), so the figures of the comparator rows are taken on its extraction, and the schematic carries no wire estimates.

## Foot

All sixteen starving sources meet at one foot. Both racing edges pull through it at the same time, so the foot rises with their sum (on the leaner ring with its 0.3/0.2 um foot, 0.12 V at tt and 0.17 V at fast_hot, mean over 314 to 330 ns of the fine slot in scratch runs of the bench with the foot voltage saved, attempt H15). This lowers the common overdrive while the difference of the two currents sees no source resistance, as in the tail of a differential pair, so the 64 LSB collapse is faster. The foot also damps the lap time at fast_hot. With the foot at 0.174 V the starving device has Vgs = 0.576 V and Vt = 0.189 V (scratch operating point of one 0.76/0.87 um device under the fast_hot header), so the overdrive at fast_hot is 0.39 V. The first cut's foot sat about 10 mV above vss, which left 0.57 V of overdrive by the same measure.

The shared foot was once the first suspect for the clustered trip points that the offset bench read on the leaner ring. They came from the integration instead: at reltol 1e-3 and 1e-4 with the default step the two edges looked locked over about +-1 LSB, and at a 5 ps maximum step the drift is smooth through the trip point (the note Integration settings of the timing benches). The foot of the resized ring is 1.0/0.2 um and sets the lap.

While arm is low, XMFP holds the foot at vdd and every node is high, so no starving channel forms during sampling.

## Control

| arm | start | ring |
|---|---|---|
| low | any | every node high, foot at vdd, no starving channel |
| high | low | reset pattern: NAND outputs 1, even cells 0, odd cells 1 |
| high | high | reset devices off, both edges race |

Both NANDs take `arm & start` (run) as their start input, and the same net turns off the pull-up reset devices. Run and hold switch once each comparison, so their NAND, inverter and NOR are minimum devices of our own rather than kit cells. tap_y is c3 and tap_x is c11, each through a pair of minimum inverters. Both nodes are high while disarmed and in the reset pattern, so arming makes no lap edge.

## Sampler

The phase decision is an arbiter of two cross-coupled NANDs on tap_x and tap_y. Near balance both taps rise within a few tens of picoseconds of each other once a lap, and the tap that rises first pulls its own NAND output low and locks out the other. The outputs return high only when both taps are low again. An SR latch of two more NANDs is set by the tap_x side and cleared by the tap_y side and holds while both are high, so phase moves only when the decision changes. Both taps stay high in the reset pattern and while disarmed, so the decision of the last lap before the limit fired is held until the next start.

The two halves of the arbiter are identical and each tap also drives one minimum output inverter (level on tap_x, lap on tap_y), so the decision has no skew built in. This replaces the flop clocked through a gate on tap_y, which sampled tap_x a few tens of picoseconds late (see the note Phase read wrong at the ff, 85 C, 1.08 V crossing). The latch holds while start is low (its set and clear paths each have a device in series and one in parallel driven by an inverted start). The lap limit's start falls a few gate delays after the lap edge that fires the limit, and until the reset devices stop them the edges in flight can reach the taps once more, so a latch that kept listening could take a partial race set by the reset rather than by the input. level and lap are tap_x and tap_y through inverter pairs, as before. Every sampler device is a minimum device of our own.

## Results of the leaner ring

These are the figures of the ring before the offset resizing. Schematic, comparator_energy bench, run by `signoff sim signoff/dev_ring.toml comparator_energy --corner CORNER` (the crossing with `--corner fast_hot --at vdd=1.08`), with the latch held while start is low and a delay gate in the bench's start path standing for the lap counter's flop and AND gate. The development configuration held the comparator_energy bench alone and was then merged into signoff/adc.toml unchanged.

| corner | lap time (ns) | e (fJ a lap) | F (fJ) | energy ratio | E at 0.5 LSB (fJ) | E at 64 LSB (fJ) | wrong bits |
|---|---|---|---|---|---|---|---|
| tt | 1.44 | 111.1 | 141.0 | 10.79 | 2794 | 259 | 0 |
| slow_cold | 2.14 | 90.0 | 119.1 | 10.55 | 2260 | 214 | 0 |
| fast_hot | 1.18 | 143.4 | 244.9 | 11.79 | 3633 | 308 | 0 |
| ff, 85 C, 1.08 V | 1.37 | 91.4 | 133.3 | 7.98 | 2324 | 291 | 0 |

Before the latch was held and the delay gate added, the same ring read 10.82, 10.60, 11.78 and 7.93, with every bit right. With the delay gate and the latch still listening, slow_cold and fast_hot also read every bit right (10.60 and 11.90), so the bench did not show the partial race that the held latch guards against.

e is the supply charge over ten whole laps of a 0.5 LSB slot times vdd over ten, and F is the energy of that slot less 24 e, the larger of both signs for each. Both 0.5 LSB slots ran to the lap limit in all four runs.

Met: the energy ratio of 10 at tt, slow_cold and fast_hot, e and F below 150 fJ at tt, the lap time window (2.14 ns at slow_cold, 1.18 ns at fast_hot), the starving W·L, the overdrive at fast_hot (0.39 V) and every bit at all four runs, the crossing included. Not met: the energy ratio at the ff, 85 C, 1.08 V crossing is 7.93, and the target of 13 is reached at no corner. At the crossing the 64 LSB comparison takes about two laps more than the 450 LSB one, against 1.3 at tt. The low supply slows the rise while the starved current, set by the 0.75 V input common mode, stays the same, so less of each lap depends on the input. A larger pull-up helps there (9.35 with 0.8 um in H3), but F at tt then exceeds its budget, and a weaker foot helps there too but lengthens the slow_cold lap beyond 2.2 ns.

## Attempts on a leaner ring

The first cut took e = 0.28 pJ a lap and F = 0.38 pJ a comparison at tt. Each attempt below changes the one before it unless it says otherwise. Unless a row names signoff, it was run with `ngspice -b` on a copy of the comparator_energy deck, under the header that `signoff sim` writes for the corner, with the sampler on a second ammeter inside the ring's supply. In those rows e is the larger of the two fine slots' ten-lap charge times vdd over ten, and F is the larger fine-slot energy less 24 e. "Early" means a 0.5 LSB comparison collapsed before the lap limit fired. Rows H1 to H15 were run in the same way, with the foot voltage saved in place of the second ammeter, and scored by the bench's own script, so their e and F are those of the Results table.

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
| G3 | G1 with foot 0.15/0.2 um, the first lean design | all | | | | | replaced by H16 and later |
| P1 | G3 with the flop sampling level instead of tap_x | fast_hot, ff, 85 C, 1.08 V | - | 118, 73 | 221, 109 | 9.50, 6.29 | fast_hot bits right, at the crossing +0.5 LSB read 0, not kept |
| P2 | G3 with tap_x into the flop through a copy of the clock gate, inverter and their loads | fast_hot, ff, 85 C, 1.08 V | - | 127, 79 | 244, 115 | 9.64, 6.40 | fast_hot bits right, at the crossing +0.5 LSB read 0, not kept |
| H1 | G3 with the arbiter sampler | tt | 1.41 | 87.7 | 121.1 | 9.98 | bits right |
| H1 | same | fast_hot | 1.13 | 112.9 | 165.1 | 9.996 | bits right |
| H1 | same | ff, 85 C, 1.08 V | 1.33 | 72.3 | 98.5 | 6.99 | bits right, the -0.5 LSB slot now reads 0 |
| H2 | H1 with cell pull-up 0.5 um, NAND 0.5/0.3 um | ff, 85 C, 1.08 V | 1.51 | 82.8 | 118.0 | 8.43 | bits right |
| H2 | same | slow_cold | 2.41 | 81.8 | 106.4 | 10.92 | lap too long |
| H2 | same | fast_hot | 1.35 | 132.8 | 191.6 | 11.86 | bits right |
| H3 | H1 with cell pull-up 0.8 um, NAND 0.8/0.3 um | ff, 85 C, 1.08 V | 1.84 | 98.9 | 154.5 | 9.35 | F at tt would exceed 150 fJ, not kept |
| H4 | H2 with starving 1.0/0.66 um | slow_cold | 2.21 | 81.4 | 113.0 | 10.10 | lap too long |
| H5 | H2 with starving 0.85/0.87 um, foot 0.17/0.2 um | tt | 1.53 | 100.4 | 146.3 | 10.23 | bits right |
| H5 | same | slow_cold | 2.31 | 81.8 | 110.6 | 10.33 | lap too long |
| H6 | H2 with starving 0.95/0.87 um, foot 0.19/0.2 um | slow_cold | 2.20 | 82.0 | 114.4 | 9.98 | ratio below 10 |
| H7 | pull-up and NAND pull-ups 0.6 um, starving 1.05/0.87 um, foot 0.21/0.2 um | slow_cold | 2.22 | 87.4 | 122.3 | 9.85 | lap too long |
| H7 | same | fast_hot | 1.18 | 138.4 | 202.5 | 9.78 | ratio below 10 |
| H7 | same | ff, 85 C, 1.08 V | 1.40 | 87.7 | 123.5 | 6.83 | a wider starving device lowers the ratio everywhere |
| H8 | H2 with starving 1.3/0.87 um, foot 0.15/0.3 um | slow_cold | 2.38 | 80.2 | 110.0 | 8.66 | failed |
| H9 | H2 with starving 0.85/0.87 um, foot 0.3/0.2 um | slow_cold | 1.98 | 83.5 | 117.6 | 10.05 | |
| H10 | H2 with foot 0.4/0.2 um | slow_cold | 1.90 | 84.5 | 117.9 | 10.17 | |
| H10 | same | fast_hot | 1.01 | 133.9 | 188.3 | 10.99 | lap too short |
| H10 | same | ff, 85 C, 1.08 V | 1.22 | 86.0 | 109.7 | 7.13 | a stronger foot lowers the ratio at the crossing |
| H11 | pull-up and NAND pull-ups 0.6 um, starving 0.85/0.87 um, foot 0.3/0.2 um | slow_cold | 2.09 | 89.0 | 126.0 | 10.26 | |
| H11 | same | ff, 85 C, 1.08 V | 1.34 | 89.9 | 119.4 | 7.22 | |
| H12 | H2 with foot 0.2/0.2 um | slow_cold | 2.29 | 82.3 | 110.5 | 10.67 | lap too long |
| H13 | H2 with foot 0.25/0.2 um | slow_cold | 2.15 | 83.0 | 114.9 | 10.53 | bits right |
| H13 | same | fast_hot | 1.18 | 132.8 | 197.1 | 11.59 | bits right |
| H13 | same | tt | 1.45 | 102.1 | 141.3 | 10.51 | bits right |
| H13 | same | ff, 85 C, 1.08 V | 1.38 | 84.0 | 114.1 | 7.82 | bits right |
| H14 | pull-up and NAND pull-ups 0.6 um, starving 0.76/0.87 um, foot 0.3/0.2 um | tt | 1.46 | 109.7 | 152.2 | 11.22 | F above 150 fJ |
| H14 | same | slow_cold | 2.16 | 89.1 | 123.4 | 10.64 | |
| H14 | same | ff, 85 C, 1.08 V | 1.39 | 90.3 | 121.8 | 8.16 | |
| H15 | H14 with NAND 0.4/0.2 um | tt | 1.44 | 106.8 | 145.6 | 10.83 | bits right |
| H15 | same | slow_cold | 2.14 | 86.8 | 118.1 | 10.59 | bits right |
| H15 | same | fast_hot | 1.18 | 138.1 | 199.1 | 11.79 | bits right, foot at 0.17 V |
| H15 | same | ff, 85 C, 1.08 V | 1.37 | 87.8 | 117.3 | 7.94 | bits right |
| H16 | H14 with pull-up 0.7 um, NAND 0.3/0.15 um, foot 0.35/0.2 um | tt | 1.44 | 111.9 | 151.3 | 11.08 | F above 150 fJ, not kept |
| H16 | same | ff, 85 C, 1.08 V | 1.37 | 92.1 | 121.8 | 8.22 | bits right |
| H17 | H15 with switch 0.25 um | tt | 1.62 | 114.2 | 160.1 | 11.81 | F above 150 fJ, lap longer, not kept |
| H17 | same | ff, 85 C, 1.08 V | 1.56 | 93.9 | 130.2 | 8.44 | bits right |
| H18 | H15 with pull-up 0.45 um, switch 0.25 um, foot 0.35/0.2 um | tt | 1.45 | 106.5 | 141.1 | 10.39 | bits right |
| H18 | same | ff, 85 C, 1.08 V | 1.40 | 87.6 | 115.9 | 7.28 | the pull-up matters more than the switch, not kept |
| H15 in signoff | the design above, `signoff sim signoff/dev_ring.toml comparator_energy --corner CORNER` and `--corner fast_hot --at vdd=1.08` | all | | | | | see Results |

## Offset split by device class

The offset row read 17.4 mV at slow_cold on the ring above, four times the starving devices' share, so we split it by device class at slow_cold, the worst corner. `python3 scripts/ring_split.py --corner slow_cold` runs the ring with its sampler (lumped arrays, kit buffers on arm and start, no mismatch, gear with reltol 1e-3 and a 5 ps maximum step) and measures the drift per lap from the mirror taps over twelve laps. One device of a class at a time gets a 5 mV source in series with its gate, or a 2% wider channel, and its drift at zero input is divided by the drift that +-0.5 LSB gives. That input-referred sensitivity, times the class's sigma from the kit's mismatch law (threshold A_VT over sqrt(W L), current factor A_beta over sqrt(W L) with the 4 nm width and 2 nm length deltas added in power), added in power over the class's devices, is the class's share. The probe devices sit in c3 and nand1, so a class's share assumes every device of it weighs the same.

Landed ring, slow_cold, run `python3 scripts/ring_split.py --corner slow_cold` (schematic with the 0.5 fF wire estimates, drift gain 20.4 ps a lap per LSB at +-0.5 LSB, lap 2.13 ns):

| class | device | W/L (um) | devices | sigma Vt (mV) | sigma beta (%) | input per Vt (V/V) | input per beta (mV/%) | share (mV) |
|---|---|---|---|---|---|---|---|---|
| starving | XMS | 0.76/0.87 | 16 | 4.8 | 0.84 | 0.147 | 0.364 | 3.08 |
| switching | XMN | 0.15/0.13 | 16 | 27.9 | 4.72 | 0.146 | -0.310 | 17.32 |
| pull-up | XMP | 0.6/0.13 | 16 | 7.9 | 2.05 | 0.115 | -0.194 | 3.94 |
| NAND input pull-up | XMPA | 0.4/0.13 | 2 | 9.6 | 2.34 | 0.138 | -0.233 | 2.03 |
| NAND start pull-up | XMPS | 0.4/0.13 | 2 | 9.6 | 2.34 | 0.004 | -0.007 | 0.05 |
| NAND input stack | XMNA | 0.2/0.13 | 2 | 24.2 | 4.00 | 0.099 | 0.104 | 3.43 |
| NAND start stack | XMNS | 0.2/0.13 | 2 | 24.2 | 4.00 | 0.071 | 0.065 | 2.44 |
| tap first stage NMOS | XMTy1n | 0.15/0.13 | 2 | 27.9 | 4.72 | 0.002 | -0.046 | 0.32 |
| tap first stage PMOS | XMTy1p | 0.15/0.13 | 2 | 15.8 | 3.88 | 0.014 | 0.003 | 0.30 |
| reset pull-up | XMRs3 | 0.15/0.13 | 8 | 15.8 | 3.88 | 0.003 | -0.011 | 0.20 |
| reset pull-down | XMRs2 | 0.15/0.13 | 8 | 27.9 | 4.72 | 0.002 | 0.022 | 0.34 |
| all | | | | | | | | 18.6 |

The sum, 18.6 mV, agrees with the 17.4 mV that the offset row measured at slow_cold. The switching device weighs as much per millivolt as the starving device. It sits above the starving device as a cascode, its source (the starving drain) follows its gate less its threshold, and the starving device, at 0.2 V or so drain to source, is not saturated. A threshold shift of the switch then moves the starving current nearly as much as one of the starving device. The pull-ups and the NANDs act through the trip point of the next stage on a slow starved ramp, so their share falls as the drift gain (the starving devices' effective gm/I) rises. The reset devices and the taps do not matter.

### Class effects on lap time and drift gain

Each class resized alone from the landed ring, `python3 scripts/ring_split.py --corner slow_cold --sizes FILE --classes ""` (lap time and gain only):

| change | lap, slow_cold (ns) | gain (ps a lap per LSB) |
|---|---|---|
| none | 2.13 | 20.4 |
| switching NMOS 0.6/0.13 (4 x W) | 2.83 | 38.6 |
| pull-up 1.2/0.13 (2 x W) | 2.89 | 28.8 |
| starving 1.52/0.87 (2 x W) | 1.81 | 7.9 |
| NAND devices 2 x W | 2.18 | 23.0 |
| foot 1.0/0.2 (3.3 x W) | 1.69 | 13.1 |

A wider switch and a wider pull-up raise the gain, and with it the weight of the starving devices against every other device, but load every node and lengthen the lap. A wider starving device or a stronger foot shortens the lap and drops the gain, because the switch then carries more current at the same width and the starving device leaves saturation. The lap window (2.2 ns at slow_cold) is what binds. Scaling the switch, the starving device, the pull-up, the NAND and the foot together keeps the current density, and so the gain, while the lap falls towards the devices' self-loading.

### Resizing attempts

Each row is one candidate, run with `python3 scripts/ring_split.py --corner slow_cold --sizes FILE` on the landed netlists with their 0.5 fF wire estimates (offset share total and lap at slow_cold), and where an energy column is filled, with copies of the comparator_energy deck at gear, reltol 1e-3 and a 5 ps maximum step under the headers that `signoff sim` writes, scored by scripts/comparator_energy.py. The power estimate scales e and F at tt to a conversion of 112.4 laps and ten comparisons, times 0.904, the ratio of the power run's vdd draw to the same estimate on the landed ring (12.56 against 13.9 uW), plus the 3.25 uW of vref.

| attempt | change from the landed ring | offset split, slow_cold (mV) | lap, slow_cold (ns) | gain (ps a lap per LSB) | energy ratio tt / crossing | e, F at tt (fJ) | power estimate (uW) | result |
|---|---|---|---|---|---|---|---|---|
| O1 | switching NMOS 0.6/0.13 | 5.21 | 2.83 | 38.6 | | | | lap too long |
| O2 | O1 with foot 0.8/0.2 | 7.47 | 2.21 | 25.8 | | | | the stronger foot drops the gain |
| O2b | O1 with foot 1.5/0.13 | 7.94 | 2.04 | 18.8 | | | | |
| V1 | switching NMOS below the starving device | 11.15 | 3.46 | 12.2 | | | | rejected |
| O3 | every cell device and the NAND at twice the width, foot 0.6/0.2 | 4.61 | 2.42 | 38.1 | - / 10.14 (13.49 at slow_cold) | | | lap too long |
| O4 | O3 with foot 1.0/0.2 | 5.77 | 2.07 | 31.7 | - / 9.76 (12.54 at slow_cold, 12.55 at fast_hot) | | | |
| O5 | O4 with NAND NMOS 1.0/0.13 and PMOS 1.2/0.13 | 5.01 | 2.05 | 25.9 | | | | |
| O6 | O5 with switching NMOS 1.6/0.13, pull-up 1.0/0.13, foot 1.2/0.2 | 4.24 | 2.18 | 27.1 | | | | |
| O7 | O6 with foot 1.5/0.2 | 4.53 | 2.09 | 25.3 | 13.3 / 9.93 | 269, 333 | 33 | power over 30 uW |
| O8 | switching 1.0/0.13, starving 1.22/0.87, pull-up 0.96/0.13, NAND as O5, foot 1.0/0.2 | 5.37 | 2.08 | 25.4 | 13.32 / 9.78 | 218, 277 | 27.8 | |
| O8a | O8 with switching NMOS 1.0/0.2 | 4.2 (switch and starving probed, rest scaled by the gain) | 2.18 | 28.8 | | | | the longer switch has a lower threshold and lets the starving device saturate |
| O8b | O8 with switching NMOS 1.3/0.2 | | 2.46 | 32.9 | | | | switch share 1.15 mV, lap too long |
| O8q | switching 0.8/0.2, starving 1.1/0.87, pull-up 0.8/0.13, NAND as O5, foot 0.9/0.2 | 4.74 | 2.12 | 27.0 | 13.37 / 9.85 | 207, 272 | 26.7 | chosen, with the foot at 1.0/0.2 for the drawn wiring |
| O8p | O8q with switching 1.0/0.2, starving 1.22/0.87, pull-up 0.96/0.13, foot 1.2/0.2 | 4.54 | 2.10 | 27.2 | 13.57 / 10.18 | 238, 305 | 30.2 | power at the limit |
| O9 | O8q with foot 1.0/0.2, drawn and extracted | | 2.00 (extracted) | | 11.63 / 8.86 (extracted) | 202, 500 (extracted) | | the drawn control wiring (run 27 fF, arm_i 27 fF) and the larger drains raise the comparison's fixed energy |
| O9a | O9 with the NAND's start pull-up at 0.4/0.13 | | | | 11.69 / 8.96 (extracted) | 198, 492 (extracted) | | kept |
| O10 | O9a with pull-up 0.8/0.18 (schematic, wire estimates) | pull-up share 2.45 against 2.73 | 2.30 | 23.9 | | | | lap too long |
| O11 | O9a with pull-up 1.0/0.16 (schematic, wire estimates) | pull-up share 2.03 against 2.73 | 2.27 | 25.0 | | | | lap too long |

O9a is the ring as built. The energy ratio at ff, 85 C, 1.08 V stays below 10 (8.96 extracted, 9.85 on the schematic), and the offset split at slow_cold (4.7 mV on the schematic) stays above the 3.2 mV target and the 4 mV limit. A further step down the split costs gate area on every ring node, which the lap window turns into current and the power row cannot pay for (design review R47).

## Results of O9a

Extracted ring of attempt O9a, comparator_energy bench at gear, reltol 1e-3 and a 5 ps maximum step, from the clean-clone CI run at commit b9917f1 (`signoff run signoff/adc.toml`; the crossing is the row energy_ratio_crossing, fast_hot at vdd 1.08):

| corner | lap time (ns) | e (fJ a lap) | F (fJ) | energy ratio | E at 0.5 LSB (fJ) | E at 64 LSB (fJ) | wrong bits | limit fired at 0.5 LSB |
|---|---|---|---|---|---|---|---|---|
| tt | 1.49 | 198 | 492 | 11.69 | 5140 | 440 | 0 | both signs |
| slow_cold | 1.96 | 157 | 334 | 11.59 | 4005 | 346 | 0 | both signs |
| fast_hot | 1.33 | 275 | -64 | 10.71 | 6470 | 604 | 0 | neither |
| ff, 85 C, 1.08 V | 1.42 | 165 | 446 | 8.96 | 4347 | 485 | 0 | both signs |

At fast_hot halt was low at the closing edge of both 0.5 LSB slots, so both comparisons ended on a collapse before the lap limit, each with the right bit, and F (the slot's energy less 24 e) comes out negative. A linear drift of 0.5 LSB would take far more than 24 laps to close half a lap, so the two edges still pull on each other there at the converged setting, as the note Early collapse at fast_hot with long starving devices found on the earlier rings. The ratio holds its limit at fast_hot only because the early collapse still costs about 23 laps. `signoff sim signoff/adc.toml comparator_energy --corner tt --at vdd=1.08` read 9.54 at tt with the supply at its low end (scratch run, O9a).

## Where the energy goes

We split the supply charge of the comparator_energy bench by the net that each ring device pulls up. `python3 scripts/energy_split.py RUN_FOLDER --out FOLDER` takes a finished run folder of the bench, moves every ring device that touches vdd (source, drain or bulk) onto a supply of its group behind its own zero-volt ammeter, gives the sampler and the extracted wiring capacitance to vdd one ammeter each, and reruns the bench's own deck (gear, reltol 1e-3, 5 ps maximum step, one thread). Each group's charge is integrated over every slot, over the ten laps that the bench takes for e, and before and after the fall of start.

| group | devices |
|---|---|
| cell pull-ups | the sixteen pull-ups gated by the previous ring node |
| NAND pull-ups | input and start pull-ups of both NANDs, and the y1 and y2 reset devices, which share their nets and gate with the start pull-ups |
| reset and hold-high | run-gated pull-ups on the odd nodes, arm_i-gated pull-ups on the even nodes |
| run driver, runb stage, armb and arm_i inverters, foot pull-up | the PMOS that pull up that net |
| hold driver | both PMOS of the NOR (hmid and hold) |
| tap inverters | the PMOS of ty, tx, tap_y and tap_x |

In every slot of the three runs below, the groups add up to the Vcmp charge of the split deck and of the bench's own run within 0.01% (the script fails above 0.5%). The columns are fJ (charge times vdd). The 64 LSB columns are of slot 0, the largest of the four 64 LSB slots, and a lap (e) is from slot 3, both as the bench takes them. F is the fine slot's energy less 24 e, from the fine slot with the larger F as in the bench (slot 3 on the extraction, slot 4 on the schematic), and "F after start falls" is the part of that slot spent after start falls. The race of the 64 LSB comparison runs from the slot's start to the fall of start, and the return from there to the next slot.

Extracted ring, tt, run folder of `signoff sim signoff/adc.toml comparator_energy --corner tt`, split by `python3 scripts/energy_split.py`:

| group | +0.5 LSB | -0.5 LSB | 64 LSB | +450.56 LSB | a lap | F | F after start falls | 64 LSB race | 64 LSB return |
|---|---|---|---|---|---|---|---|---|---|
| cell pull-ups | 3555.5 | 3497.3 | 200.9 | 92.8 | 138.2 | 238.4 | 110.0 | 162.8 | 38.1 |
| NAND pull-ups | 514.2 | 508.7 | 34.0 | 24.1 | 19.5 | 45.3 | 24.0 | 21.5 | 12.5 |
| reset and hold-high | 41.9 | 18.3 | 40.6 | 52.2 | 0.0 | 41.7 | 42.6 | -0.7 | 41.3 |
| run driver | 58.2 | 58.2 | 58.7 | 58.6 | 0.0 | 58.2 | 0.1 | 58.7 | 0.0 |
| runb stage | 4.1 | 4.1 | 4.1 | 4.1 | 0.0 | 4.1 | 3.9 | 0.2 | 3.9 |
| hold driver | 28.1 | 28.2 | 28.3 | 28.3 | 0.0 | 28.1 | 27.9 | 0.2 | 28.1 |
| armb inverter | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| arm_i inverter | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | -0.1 | 28.8 | -28.9 | 28.9 |
| foot pull-up | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| tap inverters | 296.4 | 291.0 | 16.8 | 6.1 | 11.4 | 21.8 | 10.8 | 14.0 | 2.8 |
| wiring capacitance to vdd | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | -0.6 | 2.4 | -1.9 | 1.9 |
| sampler | 745.9 | 733.7 | 56.3 | 30.2 | 28.8 | 54.6 | 29.1 | 43.1 | 13.2 |
| all groups | 5244.2 | 5139.6 | 439.7 | 296.3 | 198.0 | 491.4 | 279.6 | 269.0 | 170.8 |

Extracted ring, ff, 85 C, 1.08 V, run folder of `signoff sim signoff/adc.toml comparator_energy --corner fast_hot --at vdd=1.08`, split in the same way:

| group | +0.5 LSB | -0.5 LSB | 64 LSB | +450.56 LSB | a lap | F | F after start falls | 64 LSB race | 64 LSB return |
|---|---|---|---|---|---|---|---|---|---|
| cell pull-ups | 2954.2 | 2927.2 | 251.5 | 90.6 | 113.9 | 221.1 | 104.3 | 212.1 | 39.4 |
| NAND pull-ups | 454.5 | 454.5 | 48.8 | 23.4 | 17.2 | 41.9 | 22.7 | 37.2 | 11.5 |
| reset and hold-high | 41.6 | 28.6 | 32.2 | 38.7 | 0.0 | 41.3 | 41.9 | -0.1 | 32.3 |
| run driver | 47.4 | 47.4 | 47.8 | 47.8 | 0.0 | 47.5 | 0.2 | 47.7 | 0.1 |
| runb stage | 3.4 | 3.4 | 3.5 | 3.5 | 0.0 | 3.4 | 3.2 | 0.2 | 3.2 |
| hold driver | 22.9 | 23.0 | 23.1 | 23.1 | 0.0 | 22.9 | 22.8 | 0.2 | 22.9 |
| armb inverter | 0.4 | 0.4 | 0.4 | 0.4 | 0.0 | 0.2 | 0.2 | 0.3 | 0.1 |
| arm_i inverter | 0.1 | 0.1 | 0.1 | 0.1 | 0.0 | 0.0 | 23.5 | -23.3 | 23.4 |
| foot pull-up | 0.2 | 0.2 | 0.2 | 0.2 | 0.0 | 0.1 | 0.1 | 0.1 | 0.1 |
| tap inverters | 257.1 | 253.6 | 19.9 | 5.4 | 9.9 | 19.6 | 10.1 | 17.6 | 2.3 |
| wiring capacitance to vdd | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | -0.2 | 2.0 | -1.6 | 1.6 |
| sampler | 622.4 | 608.4 | 57.8 | 25.5 | 23.9 | 47.7 | 26.5 | 46.7 | 11.2 |
| all groups | 4404.4 | 4346.9 | 485.3 | 258.6 | 165.0 | 445.5 | 257.5 | 337.3 | 148.0 |

Schematic ring, tt, run folder of `signoff sim signoff/adc.toml comparator_energy --corner tt --schematic`, split in the same way (this schematic carries no wire estimates, so its F is below the 272 fJ of attempt O8q):

| group | +0.5 LSB | -0.5 LSB | 64 LSB | +450.56 LSB | a lap | F | F after start falls | 64 LSB race | 64 LSB return |
|---|---|---|---|---|---|---|---|---|---|
| cell pull-ups | 3397.0 | 3373.0 | 206.0 | 103.5 | 135.3 | 140.7 | 27.8 | 154.2 | 51.8 |
| NAND pull-ups | 486.3 | 475.5 | 31.6 | 22.1 | 18.9 | 21.6 | 0.3 | 20.3 | 11.3 |
| reset and hold-high | 4.8 | 4.7 | 33.4 | 37.7 | 0.0 | 4.7 | 5.9 | -1.3 | 34.7 |
| run driver | 11.9 | 11.9 | 12.4 | 12.3 | 0.0 | 11.8 | -0.2 | 12.6 | -0.2 |
| runb stage | 2.4 | 2.4 | 2.4 | 2.4 | 0.0 | 2.4 | 2.4 | 0.1 | 2.4 |
| hold driver | 4.4 | 4.6 | 4.7 | 4.7 | 0.0 | 4.6 | 4.6 | 0.0 | 4.7 |
| armb inverter | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| arm_i inverter | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.1 | 0.4 | -0.3 | 0.4 |
| foot pull-up | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| tap inverters | 222.6 | 222.6 | 13.1 | 4.8 | 8.9 | 9.1 | 1.0 | 10.6 | 2.5 |
| sampler | 721.2 | 724.2 | 56.4 | 30.3 | 28.8 | 48.0 | 12.0 | 43.2 | 13.2 |
| all groups | 4850.6 | 4818.8 | 360.0 | 217.8 | 192.0 | 243.0 | 54.1 | 239.3 | 120.7 |

At tt the extraction raises F by 248 fJ (491.4 against 243.0), and 226 fJ of that is spent after start falls (279.6 against 54.1). Scratch runs of the two tt split decks with run, hold and s3 saved show why. After start falls, run crosses half supply 0.35 to 0.36 ns later on the extraction (0.10 ns on the schematic) and hold 0.43 to 0.44 ns later (0.06 to 0.07 ns), and in the +0.5 LSB slot s3 still falls once 0.25 ns after start, which it does not on the schematic. The edges in flight run on until run and hold have swung, and the reset devices, the NANDs, the taps and the sampler then have more of the ring to undo.

- E(64 LSB) at tt is 440 fJ. The cell pull-ups take 201 fJ of it, mostly in the race, and the run driver, hold driver and reset devices take 128 fJ, against 50 fJ on the schematic. At the crossing the race itself is longer (337 fJ against 269 fJ at tt).
- F at tt is 212 fJ before start falls, mostly cell pull-ups beyond the 24 laps that e counts (128 fJ) and the run driver (58 fJ), and 280 fJ after it. arm_i does not switch during a comparison. It only passes 29 fJ back and forth, because 21.6 fF of run's 31.4 fF of wiring is coupling to the arm_i line (the capacitors between the two nets in the run folder's cells.spice).
- Shorter run and hold lines save their own charge (up to the 46 fJ and 24 fJ by which those drivers exceed the schematic) and also stop the ring sooner, which is where most of the extra F goes. A wider space between the run and arm_i lines helps as well as a shorter run line, and arm_i's own length costs nothing per comparison. run falls through one minimum NMOS (0.15 um) and hold rises through two 0.3 um PMOS in series, so a stronger run pull-down and hold pull-up would also stop the edges sooner, at the cost of their own gate charge. Neither change was tried.

## Margin levers

The ring met its offset and energy ratio rows only at the edge (4.10 mV at slow_cold and 8.96 at ff, 85 C, 1.08 V on the extracted O9a ring), so each lever of the trade was tried on its own. Splits are from `python3 scripts/ring_split.py --corner slow_cold --sizes FILE` on the schematic ring without wire estimates (attempts with a dash in the split column ran with `--classes ""`, which gives lap and gain only). The C attempts ran a copy of the script with the input common mode at 0.65 V. Energy ratios are from `signoff sim signoff/adc.toml comparator_energy --corner fast_hot --schematic` (fast_hot and the crossing, both printed by that command) on a copy of the tree with the sizes changed, and at 0.65 V in the C attempts. The gate area is that of the eight starving devices on each top plate.

| attempt | lever | change from O9a | split, slow_cold (mV) | gain (ps a lap per LSB) | lap, slow_cold (ns) | ratio, crossing / fast_hot | gate area a plate (um2) | result |
|---|---|---|---|---|---|---|---|---|
| base | | O9a, 0.75 V | 4.50 | 20.9 | 1.90 | 9.90 / 13.14 | 7.66 | |
| G1a | starving gm/I, weaker foot | starving 1.5/0.64, foot 0.7/0.2 | - | 22.0 | 1.72 | | 7.68 | lap shorter, gain about the same |
| G1b | same | starving 1.5/0.64, foot 0.5/0.2 | 4.92 | 26.8 | 1.94 | 9.11 / 13.03 | 7.68 | every off-path device weighs more, not kept |
| G1c | same | starving 1.5/0.64, foot 0.4/0.2 | - | 30.8 | 2.15 | | 7.68 | lap near the window |
| G2a | same | starving 2.2/0.87, foot 0.6/0.2 | - | 12.2 | 1.66 | | 15.3 | gain falls |
| G2b | same | starving 2.2/0.87, foot 0.4/0.2 | - | 17.0 | 1.98 | | 15.3 | gain falls, not kept |
| G3a | same | starving 2.0/0.48, foot 0.5/0.2 | - | 24.7 | 1.75 | | 7.68 | |
| G3b | same | starving 2.0/0.48, foot 0.42/0.2 | 5.71 | 28.6 | 1.90 | | 7.68 | switch and pull-up shares rise, not kept |
| C1a | starving gm/I, common mode 0.65 V | starving 1.6/0.87 | - | 29.8 | 2.04 | | 11.1 | lap long |
| C1b | same | starving 2.2/0.87 | - | 22.6 | 1.71 | | 15.3 | |
| C1c | same | starving 2.0/0.64 | 3.38 | 28.8 | 1.74 | | 10.2 | |
| C1d | same | starving 1.8/0.64 | 3.28 | 31.2 | 1.83 | 10.84 / 14.46 | 9.2 | chosen |

A weaker foot holds the current at a lower overdrive, but the foot then behaves like a current source shared by both edges, and the pull-ups, switches and NANDs weigh more against the input rather than less (G1b, G3b). A wider starving device at its old length loses gain with any foot (G2), because the larger mid node and the switch then set more of the fall. A lower gate voltage at the same strong foot raises gm/I where it belongs: in C1d every device off the starving path weighs about a third less than in the base ring (switching 2.19 to 1.34 mV, pull-up 2.76 to 1.83 mV, NAND stack 1.00 to 0.72 mV), the starving share falls with the larger area (2.43 to 2.14 mV), and the 64 LSB comparison collapses sooner, so the ratio rises (fast_hot and the crossing on the schematic). The lap at slow_cold stays inside the window (1.83 ns). The lower common mode comes from two ground halves that hold vref in track and drop with the lift (the design review, section on the lower comparator common mode).

The other levers were taken from figures already measured, without a new ring:

| lever | figures | result |
|---|---|---|
| stage count N | 24 stages with L = 16 keeps the same starved falls a comparison, so at fixed cell sizes the offset falls as 1/sqrt(1.5) (4.50 to 3.67 mV) and the lap window holds, but the 64 LSB comparison cannot collapse in less than one lap of 24 stages, the run and hold nets grow by half, and the gate area on each plate by half (11.5 um2); the plan's estimate is 9.8 at tt | not built |
| fixed energy by floorplan | the compact floorplan (the note on the ring layout) on the O9a sizes: F at tt 492 to 362 fJ, ratio 11.69 to 12.79 at tt and 8.96 to 9.57 at ff, 85 C, 1.08 V, extracted | kept |
| lap limit L | on the extracted C1d ring at ff, 85 C, 1.08 V (e 160.5 fJ, E(0.5 LSB) 4260 fJ, E(64 LSB) 415 fJ): L = 26 gives about 11.0 and L = 28 about 11.8, while 26 laps of the 1.891 ns slow_cold lap take 49.2 ns and 28 laps 52.9 ns against the 52.8 ns budget | not built: the ratio meets its row at L = 24, and 26 would move the logic, the model, the flow and every lap-limited run |
| run pull-down and hold pull-up | the energy split shows the extracted return spending most of F after start falls; attempt R1 on the C1d ring, drawn and extracted, with the run pull-down at 0.45/0.13 um (was 0.15) and the series hold pull-ups at 0.6/0.13 um (was 0.3), read 10.03 at ff, 85 C, 1.08 V and 11.68 at fast_hot against 10.27 and 11.78 (`signoff sim signoff/adc.toml comparator_energy --corner fast_hot` on a copy of the tree) | not kept: the larger gates cost more charge than the faster return saves |

## Results

The ring as built is C1d on the compact floorplan with the pull-ups and NANDs of the offset repair: starving devices 1.8/0.64 um at a 0.65 V common mode, cell pull-up 1.2/0.13 um, NAND input pull-up 1.8/0.13 um and stack 1.5/0.13 um, every other size as O9a. Figures from the clean-clone CI run at commit f24d505 (`signoff run signoff/adc.toml` and `signoff run signoff/epc_ring.toml`), extracted ring, gear, reltol 1e-3 and a 5 ps maximum step:

| corner | lap time (ns) | e (fJ a lap) | F (fJ) | energy ratio | E at 0.5 LSB (fJ) | E at 64 LSB (fJ) | limit fired at 0.5 LSB | offset sigma, 30 samples (mV) | noise (uV rms) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.443 | 223.6 | 475.4 | 14.94 | 5704 | 381.8 | both signs | 1.96 | 62.7 |
| slow_cold | 2.009 | 177.8 | 285.4 | 15.94 | 4472 | 280.5 | both signs | 1.91 | 48.4 |
| fast_hot | 1.250 | 315.0 | 39.3 | 11.31 | 6220 | 550.0 | neither | 2.03 | 73.2 |
| ff, 85 C, 1.08 V | 1.300 | 184.2 | 461.8 | 11.62 | 4833 | 415.8 | both signs | 3.15 | |

On the schematic the split at slow_cold reads 2.61 mV with a drift gain of 34.8 ps a lap per LSB and a 2.05 ns lap, and at ff, 85 C, 1.08 V 3.78 mV with 13.9 ps and 1.38 ns (`python3 scripts/ring_split.py --corner slow_cold` and `--corner crossing` on the sizes of commit e9cc44c). Every bit of the energy bench is right at every corner. At fast_hot both 0.5 LSB comparisons collapse before the lap limit fires, each with the right bit, as the note Early collapse at fast_hot with long starving devices describes, so F there is the slot's energy less 24 e and comes out small. 24 laps of the slow_cold lap take 48.2 ns of the 52.8 ns budget, and the fastest lap of any corner or crossing (crossings record) stays above the logic's 0.8 ns lap clock.

Met against the targets of the margin work: the split at slow_cold (3.2 mV), offset sigma at every corner and at ff, 85 C, 1.08 V (at most 3.6 mV), the energy ratio of 11 at every corner and at the crossing, the lap window, noise (at most 150 uV) and power (24.78 uW at tt in the same run, aim 27 uW). Not met: every 0.5 LSB comparison run to the lap limit, since both collapse early at fast_hot.
