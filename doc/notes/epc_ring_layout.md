# Edge-pursuit ring layout

The ring is drawn by layout/epc_ring.py, a KLayout script that places IHP's SG13_dev PCells one at a time and wires them on Metal1 to Metal5. `make layout` writes build/gds/epc_ring.gds, which is never committed, and prints the centroids of the starving gates. Every device size sits in the table at the top of the script, and the column widths and row heights follow from the PCells that the table gives, so a resized schematic only needs that table changed. The picture below is the drawn layout itself (no extraction), made from the GDS by `$PYTHON_EXE layout/plot_epc_ring.py build/gds/epc_ring.gds doc/epc_ring_layout.png`.

![epc_ring layout](../epc_ring_layout.png)

## Floorplan

The block is 50.47 um wide and 11.95 um high (603.1 um2) at the sizes of the ring as built (starving devices 1.8/0.64 um, cell pull-up 1.2/0.13 um), 49.5 um wide (591.5 um2) with the 0.8 um pull-up, and was 42.5 by 12.2 um (519.4 um2) at 1.1/0.87 um. The ring is folded into two rows. The upper row holds nand1, c0 to c3, the tap_y inverters and c4 to c7 from left to right, and the lower row holds c15 to c12, the tap_x inverters, c11 to c8 and nand2. The lower row is the upper row turned by 180 degrees about the block centre, so nand2 sits below c7, nand1 above c15, and every node lies at the mirror position of its partner (s3 and s11, y1 and y2, and so on).

Every device is turned so that its gate runs along the row, and each ring stage is one column. The cell columns all take the width of the widest cell device (the starving device, 3.3 um at 1.8 um wide), and the NAND and tap columns keep their own widths. The starving level is at least as tall as the crossing mid-net legs need above the vinp gate heads, so a starving device shorter than about 0.87 um leaves the level's height unchanged. The levels of the upper row are, from the outer edge:

| level | devices | wiring |
|---|---|---|
| rail | vdd over an n tie | arm_i line on Metal5 |
| PMOS | pull-up, then the node's pull-up reset device (run or arm_i) | run line on Metal3 over the gate heads |
| gap | | input poly bar and contact, output strap |
| NMOS | switch, then the hold pull-down on even nodes | hold line on Metal4 over the gate heads |
| rail | vss over a p tie | mid nets cross it on Metal2 and Metal3 |
| starving | starving device, source down on the foot strap | vinm and vinp lines on Metal3 |
| centre | foot strap, shared by both rows | |

The pull-up and switch gates are joined by a poly bar at the left of the column, contacted once in the gap. Their drains meet on a Metal1 strap at mid gap, and a short Metal1 jog from the strap lands on the next column's bar contact, so every ring node stays on Metal1 and poly within one column. The other gates are picked up by heads at the right end of their devices and land on their lines. Each control net has a layer of its own (run Metal3, hold Metal4, arm_i Metal5), because two control lines side by side on one layer at minimum space coupled 21.6 fF between run and arm_i in the previous floorplan. The control lines reach from their driver's riser to the farthest gate head of their row, and the vinp and vinm lines join the other row's lines through Metal4 risers at the ends of the block.

The returns are vertical hops on Metal2. s15 leaves c15's strap and rises through the starving rows to nand1's bar, and s7 makes the mirror hop from c7 down to nand2. s3 continues over the tap_y inverters to c4 on a Metal2 jog (s11 over tap_x in the image). In the NANDs the start pull-up and the y reset device share one poly finger, and the start pull-down joins them through a second poly bar on the right.

### Control gates

The control gates are columns of the same kind at the left end of the block. The upper row holds the NAND and the inverter that make run and the NOR that makes hold, and the lower row holds the two kit inverters (armb, arm_i) and the foot pair XMF and XMFP. A riser from each output joins both rows' lines (run on Metal4, hold on Metal4, arm_i on Metal5), so every driver stands at the fold of its net with about half of the wire on either side. arm, start and armb cross between the rows on Metal3 tracks, and the foot pair's output reaches the foot strap on Metal1. The script checks that no two Metal2 verticals of the control gates come closer than the spacing rule. The run riser must stand left of the hold lines, which the script also checks.

The vss rails are joined at the left end of the block and the vdd rails at the right end.

## Matching

- The starving devices under the upper row's cell columns belong to c0, c1, c3, c2, c4, c5, c7 and c6, so the row reads vinm, vinp, vinp, vinm, vinm, vinp, vinp, vinm from the left. c2 and c3 exchange their starving devices, and so do c6 and c7. The 180 degree image exchanges vinp and vinm, so the lower row carries the same pattern with the inputs swapped.
- The mid nets of an exchanged pair cross into the neighbouring column. The left switch reaches the right starving device over a Metal3 leg on the vss rail, and the right switch reaches the left one over a Metal2 leg just below the rail.
- The script takes the centroid of each input's eight starving gates from the drawn gate centres and stops if the two differ. `make layout` at commit 87f556e printed x 14.4300 um, y 0.0000 um for both vinp and vinm, in block coordinates with the origin on the left edge of nand1's column at the foot strap's centre line. That point is the centre of the 180 degree turn. The centroids coincide exactly at any sizes in the table, because every cell column has the same width. Two scratch builds with other sizes (a 1.4 um starving device with a 1.5/0.25 um foot, and a 1.2 um pull-up with a 0.6 um switch) also printed equal centroids and were DRC clean.
- Each starving row ends in a dummy of the same size on both sides, one of them below the NAND. Its gate, source and drain are tied to vss, so LVS drops it as a shorted device.
- The ring nodes of the lower row are the exact images of those of the upper row. The control gates and the ends of the control lines are not mirrored, and mirror nodes differ by 0.056 fF at most (s7 and s15, at the sizes of the ring as built).

## Sign-off

At the sizes of the ring as built (starving devices 1.8/0.64 um, cell pull-up 1.2/0.13 um, NAND input pull-up 1.8/0.13 um and stack 1.5/0.13 um), `make layout` followed by `signoff run signoff/epc_ring.toml` in the clean-clone CI run at commit f24d505 ended SIGNOFF PASS: DRC clean, LVS matching 106 devices and 8 ports, 105.9 fF of extracted wiring, 603.1 um2, noise 62.7 / 48.4 / 73.2 uV rms and lap times 1.441 / 2.003 / 1.249 ns at tt / slow_cold / fast_hot, and the planted fault caught by LVS. The wiring at those sizes, from `python3 scripts/ring_wiring.py` on the extraction of commit e9cc44c: ring nodes 1.06 to 1.12 fF except y1 1.58, y2 1.54, s3 and s11 1.80, s7 1.92 and s15 1.98 fF (mirror pairs within 0.06 fF); foot 7.46 fF; run 11.5, hold 8.1 and arm_i 10.4 fF; vinp and vinm 26.0 fF each. With the 0.8 um pull-up and the smaller NANDs (commit 998aa9e) the same run read 103.6 fF, 591.5 um2, ring nodes 1.01 to 1.07 fF, y1 1.37, y2 1.33 and s15 1.92 fF. The rest of this section and the next are of the compact floorplan at the O9a sizes.

The figures below are of the resized ring (switching NMOS 0.8/0.2 um, starving NMOS 1.1/0.87 um, pull-up 0.8/0.13 um, NAND 1.2 and 0.4 um pull-ups over a 1.0 um stack, foot 1.0/0.2 um, from attempt O9a of the note Edge-pursuit comparator ring). `make layout` followed by `signoff run signoff/epc_ring.toml` at commit 87f556e ended SIGNOFF PASS:

| check | result |
|---|---|
| drc | no violation (KLayout, the kit's deck; density and antenna rules not run) |
| lvs | 106 devices and 8 ports match, with epc_cell and epc_nand listed as schematics |
| pex | capacitance only, epc_ring.wiring_fF = 94.3 fF |
| area | epc_ring.area_um2 = 519.4 um2 |
| noise | 91.9 / 73.0 / 108.5 uV rms at tt / slow_cold / fast_hot, extracted (limit 900) |
| faults | layout_reset_gate caught by lvs |

The planted fault (tests/faults/layout_reset_gate.patch) puts the odd nodes' run reset devices on the arm_i line.

## Wiring per net

The ring needs about 1 fF of wiring on each ring node (y1, y2, s0 to s15), at most 2 fF on any of them and within 0.3 fF of its mirror node, and at most 10 fF on the foot. The wiring per net below is the sum of the capacitors on it in build/extracted/epc_ring.spice, written by `signoff extract signoff/epc_ring.toml epc_ring`, with coupling capacitors counted on both of their nets (`python3 scripts/ring_wiring.py`, and `--pairs NET` for one net's coupling). This floorplan's column is from commit 87f556e, and the previous floorplan's is the same extraction made at commit a0cfb26.

| net | previous floorplan (fF) | this floorplan (fF) |
|---|---|---|
| ring nodes other than those below | 1.03 to 1.07 | 0.96 to 1.02 |
| y1, y2 | 1.35, 1.35 | 1.37, 1.33 |
| s3, s11 (with the tap inverter) | 1.76, 1.76 | 1.70, 1.70 |
| s7, s15 (the returns) | 1.90, 1.90 | 1.87, 1.92 |
| mid nets of the cells in place | 0.63 to 0.64 | 0.64 to 0.65 |
| mid nets of the exchanged cells | 0.63 to 0.64 | 1.25 to 1.33 |
| foot | 6.92 | 5.86 |
| run | 31.4 | 10.5 |
| hold | 13.5 | 7.6 |
| arm_i | 31.0 | 9.6 |
| vinp, vinm | 25.8, 26.1 | 21.8, 21.8 |
| arm, start, armb | 3.6, 3.6, 4.4 | 1.7, 2.1, 2.6 |

The exchanged mid nets are split evenly between the inputs (c2, c6, c11 and c15 on vinm, c3, c7, c10 and c14 on vinp), and they add up to 5.15 fF on each side. run and hold switch on every comparison. Of the 10.5 fF on run, 3.1 fF is to vss and 2.7 fF to vdd, and the rest is spread over the other nets. Of the 7.6 fF on hold, 3.5 fF is to vss. hold stays above half of its previous wiring because each row still carries its own line (31 and 28 um of Metal4 from the driver, joined by a 6.6 um riser) and every one of the eight gate heads needs a stack of pads up to Metal4. The returns remain the heaviest ring nodes, 0.08 fF under the 2 fF limit.

## Comparator energy on this floorplan

`signoff sim signoff/adc.toml comparator_energy --corner tt` runs the energy bench at tt and at tt with vdd at 1.08 V on the extraction of the layout it finds in build/gds. We ran it once on this floorplan (commit 80eb774, whose GDS has no polygon that differs from that of the sign-off run above) and once on the previous floorplan (commit a0cfb26), in the same way:

| figure | tt, previous | tt, this floorplan | tt at 1.08 V, previous | tt at 1.08 V, this floorplan |
|---|---|---|---|---|
| lap time (ns) | 1.494 | 1.466 | 1.642 | 1.618 |
| e, energy a lap (fJ) | 198.0 | 196.9 | 157.8 | 157.0 |
| F, fixed energy (fJ) | 491.6 | 362.3 | 407.5 | 275.5 |
| energy ratio | 11.69 | 12.79 | 9.54 | 10.14 |
| E at 64 LSB (fJ) | 439.7 | 391.6 | 431.2 | 394.3 |
| wrong bits | 0 | 0 | 0 | 0 |

The previous column repeats the figures of the last CI run at tt. F fell by 129 fJ at tt. The run and hold wiring alone accounts for about 39 fJ of that (26.8 fF less, at 1.2 V), and we have not split the rest between nets. The lap time and e hardly move, because the ring nodes' wiring changed by less than 0.1 fF each.

The crossing row of the specification (ff, 85 C, 1.08 V) was run once on this floorplan, by `signoff sim signoff/adc.toml comparator_energy --corner fast_hot --at vdd=1.08` at commit 87f556e. It read a lap time of 1.400 ns, e = 163.9 fJ, F = 331.3 fJ and an energy ratio of 9.57 with every bit right, against 8.96 (1.42 ns, 165 fJ) in the last CI run on the previous floorplan, so that row stays below 10. slow_cold, fast_hot and the offset bench were not run on this floorplan.

## Noise bench on the drawn ring

comparator_noise biases cell c1 inside the ring that signoff hands over, so its figures come from the drawn devices when the ring is extracted. The lap time is read from tap_y in the same ring. The sign-off run above read lap times of 1.465 / 1.936 / 1.298 ns and noise of 91.9 / 73.0 / 108.5 uV (tt / slow_cold / fast_hot), against 1.493 / 1.960 / 1.329 ns and 91.2 / 72.5 / 107.8 uV on the previous floorplan.

Most of a ring node's load is drain diffusion rather than wiring. The PCells draw every 0.15 um device with 0.3 um contact landings, so the extraction lists 0.1005 um2 of drain for each of them where the schematic gives 0.0435 um2, and each node has two or three such drains. The schematic's diffusion areas would have to follow the drawn devices for its lap time to predict the layout.
