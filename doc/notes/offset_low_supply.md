# Offset at ff, 85 C, 1.08 V

## Failure

The offset row was run only at tt, slow_cold and fast_hot. At fast devices, 85 C and a 1.08 V supply, which lie inside the specification's ranges, the ring as built at commit 3e31315 (cell pull-up 0.8/0.13 um, NAND input pull-up 1.2/0.13 um, NAND stack 1.0/0.13 um) read an offset sigma of 4.68 mV over the 30 samples of comparator_offset, against 4 mV allowed. The samples ranged from -10.05 to +6.43 mV. Run: `signoff sim signoff/adc.toml comparator_offset --corner fast_hot --at vdd=1.08 --samples 30`, extracted ring.

## Cause

At the low supply the drift gain falls. `python3 scripts/ring_split.py --corner crossing` read 10.5 ps a lap per LSB there, against 14.7 at fast_hot and 31 at slow_cold (`--corner fast_hot --classes ""` on the same cells), and the offset bench's median gain over its 30 samples was 7.7 ps. The starving devices still take about the same share of the offset (2.06 mV in the split), while every device off the starving path weighs more against the input as the gain falls. The same bench read 2.70 mV at fast_hot (1.32 V) in the clean-clone CI run at commit ccc0c5b, so the offset grew 1.7 times with the supply alone. The split at the crossing gave:

| class | share (mV) |
|---|---|
| starving | 2.06 |
| switching NMOS | 2.68 |
| cell pull-up | 2.86 |
| NAND input stack, start stack, input pull-up | 1.16, 0.44, 0.72 |
| taps and reset devices | 0.47 together |
| all | 4.68 |

So the pull-ups, the switches and the NANDs set the offset at this crossing, and the offset row had never been run there.

## Fix

The cell pull-up is now 1.2/0.13 um, the NAND input pull-up 1.8/0.13 um and both NAND stack devices 1.5/0.13 um. The wider pull-up raises the drift gain (10.5 to 12.9 ps a lap per LSB in the split, candidate S1), and its own spread shrinks with its area. The wider NAND input pull-up took its share from 0.63 to 0.47 mV (S1 against G10). The stack grew with it to keep the NAND's ratio of pull-up to stack, and with it the NAND's trip point; neither was simulated alone. The stack's own share stayed at 1.0 mV, because its timing weight rose as its spread fell, so the stack's widening brought no offset by itself, and a 1.0 um stack beside the 1.8 um pull-up was not tried. The NAND devices are two of each in the ring. The starving devices are unchanged, so botc stays at 23 units, and the span moved by only 0.03 to 0.04% (the note Span after the common-mode drop). The crossing is now a project row (offset_sigma_crossing) beside energy_ratio_crossing. In the clean-clone CI run at commit f24d505 the offset reads 3.15 mV there and 1.96 / 1.91 / 2.03 mV at tt / slow_cold / fast_hot, with every other row met.

## Candidates

Each candidate was first split at the crossing and timed at slow_cold on the schematic ring without wire estimates (`python3 scripts/ring_split.py --corner crossing --sizes FILE`, and `--corner slow_cold --classes ""` for the lap). The split is a schematic estimate, and its class shares move by up to 10% between runs of unchanged devices, so the bench decides. The slow_cold lap must stay well inside 2.2 ns, and the lap energy sets the power row.

| candidate | change from the ring at 3e31315 (W/L in um) | split, crossing (mV) | gain, crossing (ps a lap per LSB) | lap, slow_cold (ns) |
|---|---|---|---|---|
| none | | 4.68 | 10.5 | 1.84 |
| S1 | pull-up 1.2/0.13 | 3.97 | 12.9 | 2.00 |
| S3 | switch 1.2/0.2 | 3.61 | 15.0 | 2.25 |
| S4 | pull-up 1.2/0.15, switch 1.2/0.2 | 3.07 | 17.4 | 2.48 |
| F2 | switch 1.2/0.2, foot 1.6/0.2 | 4.12 | 12.2 | 2.02 |
| G8 | pull-up 1.6/0.13, foot 1.4/0.2 | 3.79 | 12.4 | 2.00 |
| G10 | pull-up 1.2/0.13, NAND input pull-up 1.8/0.13, stack 1.5/0.13 | 3.78 | 13.9 | 2.05 |
| G11 | pull-up 1.2/0.13, switch 1.2/0.2, foot 1.6/0.2 | 3.42 | 13.7 | 2.11 |
| H2 | G11 with foot 1.9/0.2 and the NANDs of G10 | 3.35 | 13.3 | 2.08 |
| K2 | pull-up 1.0/0.13, NAND input pull-up 2.4/0.13, stack 2.0/0.13, foot 0.9/0.2 | 3.58 | 14.5 | 2.10 |
| K3 | G10 with the stack at 1.5/0.18 | 3.49 | 13.9 | 2.07 |

A stronger foot buys the slow_cold lap back but lowers the gain at the crossing, so the offset and the slow_cold lap trade along one line whatever mix of switch, pull-up and foot is taken. A wider switch is the strongest single lever, but it costs the most lap energy. On the schematic energy bench at tt (`signoff sim signoff/adc.toml comparator_energy --corner tt --schematic`) the energy a lap was 189.6 fJ for the ring at 3e31315, 225.2 fJ for G10, 247.9 fJ for I1 (G10 with switch 1.0/0.2 and foot 1.5/0.2) and 257.7 fJ for G11. The ring's lap energy is a large part of the converter's vdd power: with G10 the power row went from 23.40 to 24.78 uW (clean-clone CI runs at ccc0c5b and f24d505). G11 splits lower but took 257.7 fJ a lap and a 2.11 ns slow_cold lap, so it was not drawn. H2, with the same switch, was not run on the energy bench.

Three candidates were drawn, extracted and run on the row's bench at the crossing (`signoff sim signoff/adc.toml comparator_offset --corner fast_hot --at vdd=1.08 --samples 30`, each in its own worktree):

| attempt | candidate | offset sigma (mV) | samples (mV) | result |
|---|---|---|---|---|
| 1 | K2 | 4.08 | -12.14 to +6.09 | missed, one sample far out |
| 2 | K3 | 3.30 | -7.07 to +6.99 | met |
| 3 | G10 | 3.15 | -6.53 to +6.25 | met, chosen |

G10 is the ring as built. Its figures at every corner and at the crossing are in the note Edge-pursuit comparator ring, section Results.
