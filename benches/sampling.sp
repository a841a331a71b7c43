Sampled charge and span on the analog top, DC inputs and one MSB step
.include "$ROOT/analog/adc_core.spice"
.include "$ROOT/benches/frame_drivers.inc"

* SUPPLIES
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Vreference vref_source 0 {vref}
Rreference vref_source vref 10

* INPUTS
* Frames of 162.5 ns open with 62.5 ns of track. The first is dropped, then -0.9, 0.9, -0.45,
* 0.45 and 0 V differential about 0.5 V, then 0 V again with the MSB decided high mid-hold.
Vinput_p vinp_source 0 pwl(0 0.5 202.5n 0.5 202.6n 0.05 365n 0.05 365.1n 0.95 527.5n 0.95 527.6n 0.275 690n 0.275 690.1n 0.725 852.5n 0.725 852.6n 0.5)
Vinput_n vinn_source 0 pwl(0 0.5 202.5n 0.5 202.6n 0.95 365n 0.95 365.1n 0.05 527.5n 0.05 527.6n 0.725 690n 0.725 690.1n 0.275 852.5n 0.275 852.6n 0.5)
Rinput_p vinp_source vinp 50
Rinput_n vinn_source vinn 50

* FRAME CONTROLS
* Arm and ctl_p0/ctl_n0 switch on the sampling edge, as the logic does; adc_core holds them back
* until track_late. 31.25 ns after the edge, bits 0 to 3 of the ideal code (0000, 1111, 0100, 1011
* and 1000) go onto ctl_p0..7 and ctl_n0..7 as sar_ctrl sets them, so the residue is 32 LSB or less.
* The bits are taken off again 8.75 ns before track, so every frame starts tracking from the same
* plate state as without them and the span and settling frames are not moved.
Vtrack track_source 0 pwl(0 0 40n 0 40.1n {vdd} 102.5n {vdd} 102.6n 0 202.5n 0 202.6n {vdd} 265n {vdd} 265.1n 0 365n 0 365.1n {vdd} 427.5n {vdd} 427.6n 0 527.5n 0 527.6n {vdd} 590n {vdd} 590.1n 0 690n 0 690.1n {vdd} 752.5n {vdd} 752.6n 0 852.5n 0 852.6n {vdd} 915n {vdd} 915.1n 0 1015n 0 1015.1n {vdd} 1077.5n {vdd} 1077.6n 0)
Varm arm_source 0 pwl(0 0 102.5n 0 102.6n {vdd} 202.5n {vdd} 202.6n 0 265n 0 265.1n {vdd} 365n {vdd} 365.1n 0 427.5n 0 427.6n {vdd} 527.5n {vdd} 527.6n 0 590n 0 590.1n {vdd} 690n {vdd} 690.1n 0 752.5n 0 752.6n {vdd} 852.5n {vdd} 852.6n 0 915n 0 915.1n {vdd} 1015n {vdd} 1015.1n 0 1077.5n 0 1077.6n {vdd})
Vplate_p0 plate_p0_source 0 pwl(0 {vdd} 102.5n {vdd} 102.6n 0 202.5n 0 202.6n {vdd} 265n {vdd} 265.1n 0 365n 0 365.1n {vdd} 427.5n {vdd} 427.6n 0 458.75n 0 458.85n {vdd} 518.75n {vdd} 518.85n 0 527.5n 0 527.6n {vdd} 590n {vdd} 590.1n 0 690n 0 690.1n {vdd} 752.5n {vdd} 752.6n 0 783.75n 0 783.85n {vdd} 843.75n {vdd} 843.85n 0 852.5n 0 852.6n {vdd} 915n {vdd} 915.1n 0 946.25n 0 946.35n {vdd} 1006.25n {vdd} 1006.35n 0 1015n 0 1015.1n {vdd} 1077.5n {vdd} 1077.6n 0 1108.75n 0 1108.85n {vdd})
Vplate_p1 plate_p1_source 0 pwl(0 {vdd} 296.25n {vdd} 296.35n 0 356.25n 0 356.35n {vdd} 621.25n {vdd} 621.35n 0 681.25n 0 681.35n {vdd})
Vplate_p2 plate_p2_source 0 pwl(0 0 458.75n 0 458.85n {vdd} 518.75n {vdd} 518.85n 0 621.25n 0 621.35n {vdd} 681.25n {vdd} 681.35n 0)
Vplate_p3 plate_p3_source 0 pwl(0 {vdd} 296.25n {vdd} 296.35n 0 356.25n 0 356.35n {vdd} 783.75n {vdd} 783.85n 0 843.75n 0 843.85n {vdd} 946.25n {vdd} 946.35n 0 1006.25n 0 1006.35n {vdd})
Vplate_p4 plate_p4_source 0 pwl(0 0 458.75n 0 458.85n {vdd} 518.75n {vdd} 518.85n 0 783.75n 0 783.85n {vdd} 843.75n {vdd} 843.85n 0)
Vplate_p5 plate_p5_source 0 pwl(0 {vdd} 296.25n {vdd} 296.35n 0 356.25n 0 356.35n {vdd} 621.25n {vdd} 621.35n 0 681.25n 0 681.35n {vdd} 946.25n {vdd} 946.35n 0 1006.25n 0 1006.35n {vdd})
Vplate_p6 plate_p6_source 0 pwl(0 0 458.75n 0 458.85n {vdd} 518.75n {vdd} 518.85n 0 783.75n 0 783.85n {vdd} 843.75n {vdd} 843.85n 0)
Vplate_p7 plate_p7_source 0 pwl(0 {vdd} 296.25n {vdd} 296.35n 0 356.25n 0 356.35n {vdd} 621.25n {vdd} 621.35n 0 681.25n 0 681.35n {vdd} 946.25n {vdd} 946.35n 0 1006.25n 0 1006.35n {vdd})
Vplate_n0 plate_n0_source 0 pwl(0 {vdd} 102.5n {vdd} 102.6n 0 202.5n 0 202.6n {vdd} 265n {vdd} 265.1n 0 296.25n 0 296.35n {vdd} 356.25n {vdd} 356.35n 0 365n 0 365.1n {vdd} 427.5n {vdd} 427.6n 0 527.5n 0 527.6n {vdd} 590n {vdd} 590.1n 0 621.25n 0 621.35n {vdd} 681.25n {vdd} 681.35n 0 690n 0 690.1n {vdd} 752.5n {vdd} 752.6n 0 852.5n 0 852.6n {vdd} 915n {vdd} 915.1n 0 1015n 0 1015.1n {vdd} 1077.5n {vdd} 1077.6n 0)
Vplate_n1 plate_n1_source 0 pwl(0 {vdd} 458.75n {vdd} 458.85n 0 518.75n 0 518.85n {vdd} 783.75n {vdd} 783.85n 0 843.75n 0 843.85n {vdd} 946.25n {vdd} 946.35n 0 1006.25n 0 1006.35n {vdd} 1108.75n {vdd} 1108.85n 0)
Vplate_n2 plate_n2_source 0 pwl(0 0 296.25n 0 296.35n {vdd} 356.25n {vdd} 356.35n 0 783.75n 0 783.85n {vdd} 843.75n {vdd} 843.85n 0 946.25n 0 946.35n {vdd} 1006.25n {vdd} 1006.35n 0)
Vplate_n3 plate_n3_source 0 pwl(0 {vdd} 458.75n {vdd} 458.85n 0 518.75n 0 518.85n {vdd} 621.25n {vdd} 621.35n 0 681.25n 0 681.35n {vdd})
Vplate_n4 plate_n4_source 0 pwl(0 0 296.25n 0 296.35n {vdd} 356.25n {vdd} 356.35n 0 621.25n 0 621.35n {vdd} 681.25n {vdd} 681.35n 0 946.25n 0 946.35n {vdd} 1006.25n {vdd} 1006.35n 0)
Vplate_n5 plate_n5_source 0 pwl(0 {vdd} 458.75n {vdd} 458.85n 0 518.75n 0 518.85n {vdd} 783.75n {vdd} 783.85n 0 843.75n 0 843.85n {vdd})
Vplate_n6 plate_n6_source 0 pwl(0 0 296.25n 0 296.35n {vdd} 356.25n {vdd} 356.35n 0 621.25n 0 621.35n {vdd} 681.25n {vdd} 681.35n 0 946.25n 0 946.35n {vdd} 1006.25n {vdd} 1006.35n 0)
Vplate_n7 plate_n7_source 0 pwl(0 {vdd} 458.75n {vdd} 458.85n 0 518.75n 0 518.85n {vdd} 783.75n {vdd} 783.85n 0 843.75n 0 843.85n {vdd})
* Start is high from 37.5 to 77.5 ns after the sampling edges of frames 0 to 5, once the bits are
* on and clear of both readings, so every frame tracks after a race of the ring that ended 22.5 ns
* before arm fell. Frame 0 holds 0 V without bits, so its edges still race when start falls, as at
* the lap limit. Frames 1 to 5 collapse on the side of their residues (+19, -19, -6, +6 and -32 LSB).
* Frame 1 thus tracks after the lap limit, frames 2 and 5 after a collapse with top_p ahead, and
* frames 3, 4 and the step frame after one with top_n ahead. The step frame does not race.
Vstart start_source 0 pwl(0 0 140n 0 140.1n {vdd} 180n {vdd} 180.1n 0 302.5n 0 302.6n {vdd} 342.5n {vdd} 342.6n 0 465n 0 465.1n {vdd} 505n {vdd} 505.1n 0 627.5n 0 627.6n {vdd} 667.5n {vdd} 667.6n 0 790n 0 790.1n {vdd} 830n {vdd} 830.1n 0 952.5n 0 952.6n {vdd} 992.5n {vdd} 992.6n 0)
Vhigh high_source 0 {vdd}
Vlow low_source 0 0

* CONTROL DRIVERS
* Each control reaches the core through the output resistance of the converter frame's logic
* driver, from a source with 100 ps edges. Gnd halves, bot16 and bot0 sit at vss while tracking
* (control high), ref halves at vref.
Rdrive_track track_source track {frame_resistance}
Rdrive_arm arm_source arm {frame_resistance}
Rdrive_start start_source start {frame_resistance}
Rdrive_p0 plate_p0_source ctl_p0 {frame_resistance}
Rdrive_p1 plate_p1_source ctl_p1 {frame_resistance}
Rdrive_p2 plate_p2_source ctl_p2 {frame_resistance}
Rdrive_p3 plate_p3_source ctl_p3 {frame_resistance}
Rdrive_p4 plate_p4_source ctl_p4 {frame_resistance}
Rdrive_p5 plate_p5_source ctl_p5 {frame_resistance}
Rdrive_p6 plate_p6_source ctl_p6 {frame_resistance}
Rdrive_p7 plate_p7_source ctl_p7 {frame_resistance}
Rdrive_p8 low_source ctl_p8 {frame_resistance}
Rdrive_p9 high_source ctl_p9 {frame_resistance}
Rdrive_p10 low_source ctl_p10 {frame_resistance}
Rdrive_p11 high_source ctl_p11 {frame_resistance}
Rdrive_p12 low_source ctl_p12 {frame_resistance}
Rdrive_p13 high_source ctl_p13 {frame_resistance}
Rdrive_p14 low_source ctl_p14 {frame_resistance}
Rdrive_p15 high_source ctl_p15 {frame_resistance}
Rdrive_p16 high_source ctl_p16 {frame_resistance}
Rdrive_n0 plate_n0_source ctl_n0 {frame_resistance}
Rdrive_n1 plate_n1_source ctl_n1 {frame_resistance}
Rdrive_n2 plate_n2_source ctl_n2 {frame_resistance}
Rdrive_n3 plate_n3_source ctl_n3 {frame_resistance}
Rdrive_n4 plate_n4_source ctl_n4 {frame_resistance}
Rdrive_n5 plate_n5_source ctl_n5 {frame_resistance}
Rdrive_n6 plate_n6_source ctl_n6 {frame_resistance}
Rdrive_n7 plate_n7_source ctl_n7 {frame_resistance}
Rdrive_n8 low_source ctl_n8 {frame_resistance}
Rdrive_n9 high_source ctl_n9 {frame_resistance}
Rdrive_n10 low_source ctl_n10 {frame_resistance}
Rdrive_n11 high_source ctl_n11 {frame_resistance}
Rdrive_n12 low_source ctl_n12 {frame_resistance}
Rdrive_n13 high_source ctl_n13 {frame_resistance}
Rdrive_n14 low_source ctl_n14 {frame_resistance}
Rdrive_n15 high_source ctl_n15 {frame_resistance}
Rdrive_n16 high_source ctl_n16 {frame_resistance}

* CONVERTER
Xcore vinp vinn vref track arm start ctl_p0 ctl_p1 ctl_p2 ctl_p3 ctl_p4 ctl_p5 ctl_p6 ctl_p7 ctl_p8 ctl_p9 ctl_p10 ctl_p11 ctl_p12 ctl_p13 ctl_p14 ctl_p15 ctl_p16 ctl_n0 ctl_n1 ctl_n2 ctl_n3 ctl_n4 ctl_n5 ctl_n6 ctl_n7 ctl_n8 ctl_n9 ctl_n10 ctl_n11 ctl_n12 ctl_n13 ctl_n14 ctl_n15 ctl_n16 phase level lap vdd 0 adc_core
Cphase_load phase 0 {frame_input_capacitance}
Clevel_load level 0 {frame_input_capacitance}
Clap_load lap 0 {frame_input_capacitance}

* START
* The bench opens in hold, where the top plates hang on off-channel leakage alone, and the
* operating point has no solution without them. They start at the input common mode, and the
* arbiter and the phase latch, which hold while both taps are high, in the state that a win of
* tap_y leaves.
.ic v(xcore.top_p)=0.5 v(xcore.top_n)=0.5
.ic v(xcore.xsampler.wonx)={vdd} v(xcore.xsampler.wony)=0 v(xcore.xsampler.setq)=0 v(xcore.xsampler.clrq)={vdd}

.control
set num_threads=1
option method=gear reltol=1e-4 vntol=1e-7
save v(xcore.top_p) v(xcore.top_n) v(vinp_source) v(vinn_source) v(xcore.track_late) v(xcore.xswitch_p.gate) v(xcore.xswitch_n.gate) v(xcore.xcompensation_p.xswitch.gate) v(xcore.xcompensation_p.enable) v(xcore.xcompensation_n.xswitch.gate) v(xcore.xcompensation_n.enable) v(vdd) v(ctl_p0) v(ctl_p1) v(ctl_p2) v(ctl_p3) v(ctl_p4) v(ctl_p5) v(ctl_p6) v(ctl_p7) v(ctl_n0) v(ctl_n1) v(ctl_n2) v(ctl_n3) v(ctl_n4) v(ctl_n5) v(ctl_n6) v(ctl_n7) v(xcore.tap_x) v(xcore.tap_y) v(phase) v(lap)
tran 50p 1178n

* HELD LEVELS
* Each hold is read 30 ns after the sampling edge, at the end of the reset half-cycle, and again
* 90 ns after it, near balance, with the four leading bits on the array and the lines as read.
let held = v(xcore.top_p) - v(xcore.top_n)
let input = v(vinp_source) - v(vinn_source)
let frame = 1
while frame < 6
  let sampling_time = 102.55e-9 + 162.5e-9*frame
  let read_time = sampling_time + 30e-9
  let balance_time = sampling_time + 90e-9
  meas tran sampled_input find input at=$&sampling_time
  meas tran held_level find held at=$&read_time
  meas tran balance_level find held at=$&balance_time
  meas tran line_p0 find v(ctl_p0) at=$&balance_time
  meas tran line_p1 find v(ctl_p1) at=$&balance_time
  meas tran line_p2 find v(ctl_p2) at=$&balance_time
  meas tran line_p3 find v(ctl_p3) at=$&balance_time
  meas tran line_p4 find v(ctl_p4) at=$&balance_time
  meas tran line_p5 find v(ctl_p5) at=$&balance_time
  meas tran line_p6 find v(ctl_p6) at=$&balance_time
  meas tran line_p7 find v(ctl_p7) at=$&balance_time
  meas tran line_n0 find v(ctl_n0) at=$&balance_time
  meas tran line_n1 find v(ctl_n1) at=$&balance_time
  meas tran line_n2 find v(ctl_n2) at=$&balance_time
  meas tran line_n3 find v(ctl_n3) at=$&balance_time
  meas tran line_n4 find v(ctl_n4) at=$&balance_time
  meas tran line_n5 find v(ctl_n5) at=$&balance_time
  meas tran line_n6 find v(ctl_n6) at=$&balance_time
  meas tran line_n7 find v(ctl_n7) at=$&balance_time
  echo "hold $&frame $&sampled_input $&held_level" >> sampling.txt
  echo "balance $&frame $&balance_level $&line_p0 $&line_p1 $&line_p2 $&line_p3 $&line_p4 $&line_p5 $&line_p6 $&line_p7 $&line_n0 $&line_n1 $&line_n2 $&line_n3 $&line_n4 $&line_n5 $&line_n6 $&line_n7" >> sampling.txt
  let frame = frame + 1
end

* RACES
* Both taps toggle once a lap while the edges race, and a collapse leaves one of them low, so
* their lowest and highest levels over the last 4 ns before start falls give the end state.
* The laps are the lap output's rising edges while start is high, counted on the raw points.
let lap_high = v(lap) gt mean(v(vdd))/2
let points = length(lap_high)
let lap_rise = lap_high[1,points-1] gt lap_high[0,points-2]
let frame = 0
while frame < 6
  let race_start = 140.05e-9 + 162.5e-9*frame
  let race_end = race_start + 40e-9
  let window_start = race_end - 4e-9
  let window_end = race_end - 0.2e-9
  let settled_time = race_end + 10e-9
  meas tran tap_x_low min v(xcore.tap_x) from=$&window_start to=$&window_end
  meas tran tap_x_high max v(xcore.tap_x) from=$&window_start to=$&window_end
  meas tran tap_y_low min v(xcore.tap_y) from=$&window_start to=$&window_end
  meas tran tap_y_high max v(xcore.tap_y) from=$&window_start to=$&window_end
  meas tran phase_level find v(phase) at=$&settled_time
  let first = mean(time lt race_start)*points
  let last = mean(time lt race_end)*points
  let race_rises = lap_rise[first,last-1]
  let laps = mean(race_rises)*length(race_rises)
  echo "race $&frame $&tap_x_low $&tap_x_high $&tap_y_low $&tap_y_high $&laps $&phase_level" >> sampling.txt
  let frame = frame + 1
end

* MSB STEP
* The step lands at 1108.75 ns. It is read at the end of its half-cycle and again 37 ns later.
meas tran step_base find held at=1107.55n
meas tran step_settled find held at=1139.8n
meas tran step_final find held at=1176.5n
echo "step $&step_base $&step_settled $&step_final" >> sampling.txt

* RELEASE TIMING
* Margin from both switch gates below 0.2 V to track_late at half supply, and the gap from the
* group's switch gate below 0.2 V to the driver enable at 0.3 V, least of all frames.
let supply = mean(v(vdd))
let half_supply = supply/2
let release_margin_ns = 1e9
let compensation_gap_ns = 1e9
let frame = 1
while frame < 8
  meas tran gate_p_low when v(xcore.xswitch_p.gate)=0.2 fall=$&frame
  meas tran gate_n_low when v(xcore.xswitch_n.gate)=0.2 fall=$&frame
  meas tran late_low when v(xcore.track_late)=$&half_supply fall=$&frame
  let margin = (late_low - gate_p_low)*1e9
  if (late_low - gate_n_low)*1e9 < margin
    let margin = (late_low - gate_n_low)*1e9
  end
  if margin < release_margin_ns
    let release_margin_ns = margin
  end
  meas tran switch_p_off when v(xcore.xcompensation_p.xswitch.gate)=0.2 fall=$&frame
  meas tran driver_p_on when v(xcore.xcompensation_p.enable)=0.3 rise=$&frame
  meas tran switch_n_off when v(xcore.xcompensation_n.xswitch.gate)=0.2 fall=$&frame
  meas tran driver_n_on when v(xcore.xcompensation_n.enable)=0.3 rise=$&frame
  let gap = (driver_p_on - switch_p_off)*1e9
  if (driver_n_on - switch_n_off)*1e9 < gap
    let gap = (driver_n_on - switch_n_off)*1e9
  end
  if gap < compensation_gap_ns
    let compensation_gap_ns = gap
  end
  let frame = frame + 1
end
echo "release_margin_ns = $&release_margin_ns"
echo "compensation_gap_ns = $&compensation_gap_ns"
.endc

.end
