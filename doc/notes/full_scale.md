# Full-scale compensation group

## Design

Each array moves 13 of the 128 units of its bot1 half (the MSB's ground half) onto a net of their own, botc. While tracking, botc sits on that side's own input through a bootstrapped switch, so the 13 units hold no signal charge. One delay gate after track_late opens the switch, a three-state driver on vref and vss takes botc to vss, the level that bot1 holds, and from then on it follows ctl_p1 (ctl_n1) with the rest of bot1. The binary weights are unchanged, and the cdac_weights bench steps botc together with bot1.

| block | ports | content |
|---|---|---|
| cdac | top bot0 … bot16 botc vss | bot1 has 115 units, botc 13 |
| cdac_comp | in out vin late vref vdd vss | bootstrap_switch from vin to out while late is high, three-state driver from in, enabled while late and its copy delayed by one sg13g2_dlygate4sd3_1 are both low |

In adc_core, the same track_late that releases arm and the common-mode lift drives both cdac_comp blocks, and bot1's drivers are sized for 115 units.

## Why the group is part of the array

At the trip point the charge balance on each top plate gives a span of vref·C_arr/(C_arr + C_track − C_comp), where C_arr is the switched array and C_track the top-plate parasitic while tracking. C_comp lowers the signal charge only if the group is part of C_arr, that is, if it switches with the DAC. A group added beside the array on its own input, returned to a fixed level and never switched, also holds no signal charge, but it adds nothing to the DAC and only attenuates input and DAC alike, so the span stays vref·C_arr/(C_arr + C_track). For that reason the group is taken out of an existing half rather than added. We did not simulate the added variant.

The input switch's charge injection lands on botc alone, and the driver overwrites botc before the conversion needs it, so the injection never reaches the top plate.

## Changes after the review of the group

The figures below the Sizing heading were measured with a 12-unit group behind a transmission gate. The review of the group as built (design review, R24 to R27) then showed three faults, and the design was changed:

- The transmission gate has a dead band near mid-rail at slow_cold, where vtn + |vtp| is about 1.29 V against a 1.08 V supply, so botc would lag a fast input near its zero crossing by about 1 LSB. The group's input switch is now a bootstrap_switch, like the sampling switches.
- The worst sizing corner is slow transistors with bcs capacitors, where 12 units leave the span between +0.05% and -0.002%. The group now has 13 units, which gives about +0.2% there by hand and about +0.5 to +0.8% at the corners.
- The driver held botc for an inverter and a delay gate after the gate turned on at the start of tracking. Its enable is now the AND of lateb and its delayed copy, so it lets go at once.

The sampling bench was rerun on the changed group at slow_cold (`signoff sim signoff/adc.toml sampling --corner slow_cold`): span_error_pct +0.698, charge_nonlinearity_lsb 0.068 near balance (release_nonlinearity_lsb 0.317 far from it), dac_settling_lsb 0.0005, release_margin_ns 2.25 and compensation_gap_ns 0.42, the gap now counted from the group's bootstrapped gate below 0.2 V. The other corners come from the sign-off run named in the README.

## Sizing

The sampling bench reads the held differential top-plate level for DC inputs of −0.9, −0.45, 0, 0.45 and 0.9 V (0.5 V common mode), after arm, the lift and botc have been released, and the MSB step in one more frame. The span is twice the MSB step over the slope of the held level, so top-plate attenuation cancels.

With a first group of 10 units (first switch), the span errors were −0.085% at tt, +0.039% at slow_cold and −0.282% at fast_hot (`signoff sim signoff/dev_switch.toml sampling --corner C`). One unit is 1/512 of the array (0.195%), so C_track/C_arr was 2.04% at tt, 1.92% at slow_cold and 2.24% at fast_hot. Fast_hot is largest, because the switch junctions and the starving gates grow there while the cap_cmim units shrink by 10% at bcs. It needs 11.5 units, so the group has 12.

## Results

Group of 12 units, final switch (see the note on switch stress), schematic, no mismatch:

| corner | span_error_pct (budget 0 to +1) | charge_nonlinearity_lsb (budget 0.25) | release_nonlinearity_lsb | dac_settling_lsb (budget 0.1) | release_margin_ns | compensation_gap_ns |
|---|---|---|---|---|---|---|
| tt | +0.350 | 0.034 | 0.156 | 0.005 | 1.71 | 0.32 |
| slow_cold | +0.474 | 0.045 | 0.282 | 0.0005 | 2.21 | 0.41 |
| fast_hot | +0.153 | 0.032 | 0.101 | 0.032 | 1.46 | 0.28 |

tt and slow_cold were run with `signoff sim signoff/adc.toml sampling --corner tt` (and `--corner slow_cold`). Fast_hot was run with `signoff sim signoff/adc_second.toml sampling --corner fast_hot`, where adc_second.toml was an uncommitted identical copy of adc.toml, so that it could run beside tt in its own folder. charge_nonlinearity_lsb is read near balance (next section). release_nonlinearity_lsb is the figure that was reported as charge_nonlinearity_lsb before, read far from balance. It gates nothing and is kept for the record.

The span, the far reading, the settling and the two timing margins equal those of the earlier bench without the near-balance reading, which was run with `signoff sim signoff/dev_switch.toml sampling --corner C` and read 0.156, 0.282 and 0.101 LSB far from balance.

The span is within its budget at every corner, with 0.15% (about 0.8 LSB at each end) to spare at fast_hot. Mismatch and the extracted top-plate wiring will move it, and neither was run.

## Sampled charge near balance

The far reading has a residue that is close to odd in the input, like a cubic: +0.28 and −0.25 LSB at −0.45 and +0.45 V, −0.17 and +0.10 LSB at −0.9 and +0.9 V (slow_cold). It was 0.262 LSB with the first switch and the 10-unit group, so the new switch added a little and neither change caused it.

To locate it we ran a copy of the sampling bench at slow_cold that also read the held level 1 ns after the sampling edge, before track_late. There the held level was linear within 0.01 LSB, so the switch and the tracking add no bow. The bow appears when arm, the lift and botc are released. While the input is far from the trip point, the starving gates and the plates then sit at different voltages on the two sides, so a charge that is nonlinear in the conversion-state voltage shows in the held level. At the trip point both top plates are at the same voltage, and that charge cancels. The far reading therefore measured the conversion state and not the sampled charge, and the row now reads the held level near balance.

In each DC frame, 31.25 ns after the sampling edge, the bench sets bits 0 to 3 of the ideal code on ctl_p0 to ctl_p7 and ctl_n0 to ctl_n7, as sar_ctrl sets them after slots 0 to 3. A bit of 1 takes ctl_p(2k) high and ctl_n(2k+1) low, a bit of 0 takes ctl_n(2k) high and ctl_p(2k+1) low, and the other lines keep their tracking levels. The held level is read 90 ns after the sampling edge.

| input (V) | leading bits | residue (LSB) |
|---|---|---|
| −0.9 | 0000 | +19.2 |
| +0.9 | 1111 | −19.2 |
| −0.45 | 0100 | −6.4 |
| +0.45 | 1011 | +6.4 |
| 0 | 1000 | −32 |

The post script decodes the bits from the line levels at the reading and rejects a frame whose bits are undecided or leave more than 33 LSB. It adds the DAC value back to the held level, with bit k weighing 2^−k MSB steps and the MSB step as measured in the last frame, fits a straight line in the input, and reports the largest residual in input LSB. The binary weights are taken as ideal, which holds without mismatch (the cdac_weights bench reads dnl_max_lsb of 0.0004 or less).

The DAC is counted in measured MSB steps rather than in nominal volts because input and DAC reach the top plate with gains that differ by the span error. With one gain for both and the DAC at its nominal value, the span error of up to 480 LSB of DAC shows as a residual, and the same records then read 1.38 LSB at tt, 1.94 at slow_cold and 0.74 at fast_hot. A change of 0.2% in the MSB step moves the figure by at most 0.052 LSB (slow_cold). The MSB step is itself read 256 LSB from balance, where the far reading puts the conversion-state error at about 0.1% of the step.

The bits come off 8.75 ns before track, so every frame starts tracking from the same plate state as in the bench without them. A first version left them on until the track edge, as the logic does. Because each frame then started from the plate state of the previous code, it moved span_error_pct to +0.353% at tt and +0.476% at slow_cold, and the far reading to 0.165 and 0.289 LSB. That version read 0.042 LSB (tt) and 0.050 LSB (slow_cold) near balance, run with `signoff sim signoff/adc.toml sampling --corner tt` and, beside it, the copy adc_second.toml at `--corner slow_cold`.

Near balance the residuals are at most 0.045 LSB at every corner, against 0.28 LSB far from balance, so the row is met at all three corners. At tt they are −0.034, −0.026, +0.028, +0.013 and +0.018 LSB at −0.9, +0.9, −0.45, +0.45 and 0 V.

## Bottom-plate drivers

cdac_driver takes a units parameter. The NMOS is 0.15 um plus 6 nm a unit, the PMOS 0.3 um plus 18 nm a unit (0.92 and 2.6 um for 128 units), so every group settles in about the same time. The PMOS is three times the NMOS because it switches to vref with only 1 V of drive. The MSB step at the end of its 31 ns half-cycle is within 0.0005 LSB of its final level at slow_cold, 0.032 LSB at fast_hot, where the vref source and decoupling ring longest, and 0.005 LSB at tt (dac_settling_lsb above). Only the MSB step was measured.

## Timing

track_late falls at least 1.46 ns after both switch gates are below 0.2 V (fast_hot), and each driver enable rises at least 0.28 ns after its input switch is off, counting the transmission gate as off once its PMOS gate is within 0.3 V of vdd (release_margin_ns and compensation_gap_ns above).

## Not run

- The cdac_weights bench with mismatch samples. Without mismatch, with the 12-unit group stepped together with bot1, it read dnl_max_lsb = 0.0002 at tt and slow_cold and 0.0004 at fast_hot, and bot1's weight equalled bot0's at each corner (`signoff sim signoff/dev_switch.toml cdac_weights --corner C`).
- The whole-converter benches (adc_ramp, adc_ends, adc_power) with the group in place.
- The near-balance reading with mismatch. Its fit takes the binary weights as ideal, so weight errors would add to the figure.

The drawn and resized ring added its larger starving gates and about 22 fF of input wiring on each top plate, and the 13-unit group left the span at -1.1 to -1.7 %. The group then held 22 units of bot1 (bot1 kept 106), with its driver resized for them (the note Span with the drawn ring), and it holds 23 since the comparator common mode was lowered (the note Span after the common-mode drop).
