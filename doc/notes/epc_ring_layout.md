# Edge-pursuit ring layout

The ring is drawn by layout/epc_ring.py, a KLayout script that places IHP's SG13_dev PCells one at a time and wires them on Metal1 to Metal4. `make layout` writes build/gds/epc_ring.gds, which is never committed. Every device size sits in the table at the top of the script, and the column widths and row heights follow from the PCells that the table gives, so a resized schematic only needs that table changed. The picture below is the drawn layout itself (no extraction), made from the GDS by `$PYTHON_EXE layout/plot_epc_ring.py build/gds/epc_ring.gds doc/epc_ring_layout.png`.

![epc_ring layout](../epc_ring_layout.png)

## Floorplan

The block is 50.4 um wide and 12.2 um high (612.9 um2). The ring is folded into two rows. The upper row holds nand1 and c0 to c7 from left to right, and the lower row holds c15 to c8 and nand2. The lower row is the upper row turned by 180 degrees about the block centre, so nand2 sits below c7, nand1 above c15, and every node lies at the mirror position of its partner (s3 and s11, y1 and y2, and so on).

Every device is turned so that its gate runs along the row, and each ring stage is one column (3.1 um wide at today's sizes):

| level, from the outer edge | devices | wiring |
|---|---|---|
| rail | vdd over an n tie | |
| PMOS | pull-up, then the node's pull-up reset device (run or arm_i) | sources on the rail |
| gap | | input poly bar and contact, output strap |
| NMOS | switch, then the hold pull-down on even nodes | hold device source on the rail below |
| rail | vss over a p tie | mid crosses it on Metal2 |
| starving | starving device, source down on the foot strap | gate head on the vinp or vinm line |
| centre | foot strap, shared by both rows | |

The pull-up and switch gates are joined by a poly bar at the left of the column, contacted once in the gap. Their drains meet on a Metal1 strap at mid gap, and a short Metal1 jog from the strap lands on the next column's bar contact, so every ring node stays on Metal1 and poly within one column pitch. The other gates are picked up by heads at the right end of their devices and land on Metal3 lines along each row: run and arm_i over the PMOS level, hold over the NMOS level, vinm and vinp over the starving devices. The lines of the two rows are joined by Metal4 risers at the ends of the block.

The returns are vertical hops on Metal2. s15 leaves c15's strap and rises through the starving rows to nand1's bar, and s7 makes the mirror hop from c7 down to nand2. The tap_y inverters stand right of c3 in the centre column (tap_x right of c11 in its image), and s3 continues to c4 on a Metal2 jog over them. In the NANDs the start pull-up and the y reset device share one poly finger, and the start pull-down joins them through a second poly bar on the right.

The control gates (the two kit-size inverters, the NAND and inverter for run, the NOR for hold and the foot pair XMF, XMFP) are columns of the same kind left of the ring, in the upper row's levels. Their nets run on Metal3 tracks below them, where the lower row holds no devices, and the foot pair's output reaches the foot strap on Metal2. The two vss rails are joined at the left end, the two vdd rails at the right end.

## Matching

- The starving devices form a checkerboard: vinm under c0 c2 c4 c6 and above c9 c11 c13 c15, vinp on the other eight cells. The 180 degree image exchanges vinp and vinm, so the two inputs' devices are placed as mirror images of each other.
- Both centroids lie on the horizontal centre line, but in x they are one column pitch (3.1 um) apart, on either side of the block centre. The NANDs take the first column of each row at opposite ends, so each row reads vinm, vinp, vinm, ... from its left. A common centroid in x would need the starving devices of c2 and c3, c6 and c7 and their images to change places, with their mid nets crossing into the neighbouring column. This is not drawn.
- Each starving row ends in a dummy of the same size on both sides, one of them below the NAND. Its gate, source and drain are tied to vss, so LVS drops it as a shorted device.
- Every net of the lower row is the exact image of its partner in the upper row, so the mirror nodes carry the same wiring. The control block at the left end is the only part that is not mirrored.

## Sign-off

The figures below are of the resized ring (switching NMOS 0.8/0.2 um, starving NMOS 1.1/0.87 um, pull-up 0.8/0.13 um, NAND 1.2 and 0.4 um pull-ups over a 1.0 um stack, foot 1.0/0.2 um; the note Edge-pursuit comparator ring, attempt O9a). `make layout` followed by `signoff run signoff/epc_ring.toml` at commit 577a399 ended SIGNOFF PASS:

| check | result |
|---|---|
| drc | no violation (KLayout, the kit's deck; density and antenna rules not run) |
| lvs | 106 devices and 8 ports match, with epc_cell and epc_nand listed as schematics |
| pex | capacitance only, epc_ring.wiring_fF = 125.4 fF |
| area | epc_ring.area_um2 = 714.8 um2 |
| noise | 91.2 / 72.5 / 107.8 uV rms at tt / slow_cold / fast_hot, extracted (limit 900) |
| faults | layout_reset_gate caught by lvs |

The planted fault (tests/faults/layout_reset_gate.patch) puts the odd nodes' run reset devices on the arm_i line.

The ring needs about 1 fF of wiring on each ring node (y1, y2, s0 to s15), at most 2 fF on any of them and within 0.3 fF of its mirror node, and at most 10 fF on the foot. The wiring per net below is the sum of the capacitors on it in build/extracted/epc_ring.spice, written by `signoff extract signoff/epc_ring.toml epc_ring`, coupling capacitors counted on both of their nets:

| net | wiring (fF) |
|---|---|
| ring nodes other than s3, s11, s7, s15 | 1.03 to 1.07 |
| y1, y2 | 1.35, 1.35 |
| s3, s11 (with the tap inverter) | 1.76, 1.76 |
| s7, s15 (the returns) | 1.90, 1.90 |
| c1 mid (xc1_mid) | 0.63 |
| foot | 6.92 |
| run, arm_i, hold | 31.4, 31.0, 13.5 |
| vinp, vinm | 25.8, 26.1 |

Every mirror pair of ring nodes agrees within 0.01 fF. Every device is drawn as one finger, so the columns widen with W, and the returns come within 0.1 fF of the 2 fF limit. The run and hold lines reach every cell's reset device. At tt the 64 LSB comparison drew 440 fJ on the extraction against 389 fJ on the schematic with its wire estimates, about what the run and hold wiring takes in one comparison, and the energy ratio fell from 13.4 to 11.7 (the ring notes, attempts O8q and O9a).

The first cut of the script at the first sizes gave 612.9 um2, 109.6 fF of wiring and 0.92 to 1.83 fF on the ring nodes.

## Noise bench on the drawn ring

comparator_noise biases cell c1 inside the ring that signoff hands over, so its figures come from the drawn devices when the ring is extracted. The lap time is read from tap_y and the starved fall from s0 to s1 in the same ring.

| corner | lap time, schematic / extracted (ns) | fall time, schematic / extracted (ps) | noise_uv, schematic / extracted |
|---|---|---|---|
| tt | 1.167 / 1.557 | 67.1 / 82.6 | 175.2 / 152.2 |
| slow_cold | 1.749 / 2.368 | 93.8 / 118.1 | 195.9 / 174.5 |
| fast_hot | 0.950 / 1.232 | 58.9 / 68.9 | 171.9 / 151.6 |

Those rows are of the first sizes. On the resized ring the sign-off run above read lap times of 1.493 / 1.960 / 1.329 ns and noise of 91.2 / 72.5 / 107.8 uV (tt / slow_cold / fast_hot), extracted.

The schematic columns are from `signoff sim signoff/epc_ring.toml comparator_noise --corner CORNER --schematic`, and the extracted columns from the sign-off run above (at tt also from `signoff sim signoff/epc_ring.toml comparator_noise --corner tt -j 1`, which gave the same figures).

The first cut of this layout, one row of columns routed through channels of Metal3 tracks, lapped in 5.78 ns at tt with 5 to 19 fF on each ring node. The extracted ring is now 33% slower than the schematic. About 1 fF of each node's load is wiring. The rest is drain diffusion: the PCells draw every 0.15 um device with 0.3 um contact landings, so the extraction lists 0.1005 um2 of drain for each of them where the schematic gives 0.0435 um2, and each node has two or three such drains. The schematic's diffusion areas would have to follow the drawn devices for its lap time to predict the layout.
