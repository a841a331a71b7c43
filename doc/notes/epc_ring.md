# Edge-pursuit comparator ring

The ring is nand1, c0 to c7, nand2 and c8 to c15, closed from c15 back to nand1. The edge launched by nand1 is slowed only on the falling outputs of c1 c3 c5 c7 c8 c10 c12 c14, whose starving gates are on vinp. The edge launched by nand2 meets only the other eight cells, on vinm. When vinp is above vinm the nand1 edge overtakes, and the ring settles with c3 low and c11 high (Edge-Pursuit Comparator paper, Section II).

## Cell sizes

| device | W/L (um) | reason |
|---|---|---|
| pull-up PMOS | 1.0/0.13 | rise well below the starved fall, so most of the lap depends on the input |
| switching NMOS | 0.5/0.13 | small drop in series with the starving device |
| starving NMOS | 0.805/0.82 | W·L = 0.66 um2 for a 2.5 mV offset sigma, long for a low threshold at 0.75 V |
| reset devices | 0.15/0.13 | every ring node, least load |
| foot NMOS | 4/0.13 | about 10 mV drop with two cells pulling |

We found the current ratio for a 125 mV differential step nearly independent of the starving length between 0.3 and 1 um (1.50 to 1.56 at fast_hot). The length was therefore chosen for the lap time and the current, not for the threshold.

## Control

| arm | start | ring |
|---|---|---|
| low | any | every node high, foot at vdd, no starving channel |
| high | low | reset pattern: NAND outputs 1, even cells 0, odd cells 1 |
| high | high | reset devices off, both edges race |

Both NANDs take `arm & start` as their start input, and the same net turns off the pull-up reset devices. tap_y is c3 and tap_x is c11, each through a kit buffer. Both nodes are high while disarmed and in the reset pattern, so arming makes no lap edge.

The sampler clocks phase on tap_y gated by start, samples tap_x, and gives level and lap through kit buffers. Because both taps are high in reset, the clock edge made by start itself loads phase with 1. Later tap_y edges then carry the sign of the drift.

## Results

Schematic, comparator_energy bench, run by `signoff sim signoff/dev_ring.toml comparator_energy --corner CORNER`.

| corner | lap time (ns) | energy ratio | E at 0.5 LSB (fJ) | E at 64 LSB (fJ) | wrong bits |
|---|---|---|---|---|---|
| tt | 1.56 | 11.75 | 7113 | 606 | 0 |
| slow_cold | 2.17 | 11.63 | 5653 | 486 | 0 |
| fast_hot | 1.28 | 12.2 | 9407 | 771 | 0 |

The limit of 10 holds at every corner, and the target of 13 is not met. A 64 LSB input collapses the ring in about 1.55 laps, not 1.4, and the reset after a collapse costs about 0.5 lap.
