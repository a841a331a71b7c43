* SUPPLIES
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 1
Vreference vref_source 0 {vref}
Rreference vref_source vref 10

* CLOCK AND RESET
Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)
Rclock clock_source clk 50
Vreset reset_source 0 pwl(0 0 100n 0 100.1n {vdd})
Rreset reset_source rst_n 50

* LOGIC
.include "$ROOT/benches/frame_drivers.inc"
Cclock clk 0 {frame_input_capacitance}
Creset rst_n 0 {frame_input_capacitance}
Cphase phase 0 {frame_input_capacitance}
Clevel level 0 {frame_input_capacitance}
Clap lap 0 {frame_input_capacitance}
Ainputs [clk rst_n phase level lap] [d_clk d_rst_n d_phase d_level d_lap] frame_input
Alogic [d_clk d_rst_n d_phase d_level d_lap] [d_track d_arm d_start d_ctl_p16 d_ctl_p15 d_ctl_p14 d_ctl_p13 d_ctl_p12 d_ctl_p11 d_ctl_p10 d_ctl_p9 d_ctl_p8 d_ctl_p7 d_ctl_p6 d_ctl_p5 d_ctl_p4 d_ctl_p3 d_ctl_p2 d_ctl_p1 d_ctl_p0 d_ctl_n16 d_ctl_n15 d_ctl_n14 d_ctl_n13 d_ctl_n12 d_ctl_n11 d_ctl_n10 d_ctl_n9 d_ctl_n8 d_ctl_n7 d_ctl_n6 d_ctl_n5 d_ctl_n4 d_ctl_n3 d_ctl_n2 d_ctl_n1 d_ctl_n0 d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/adc_logic.vvp"]
Adelay_track d_track d_track_late frame_delay
Adelay_arm d_arm d_arm_late frame_delay
Adelay_start d_start d_start_late frame_delay
Adelay_ctl_p0 d_ctl_p0 d_ctl_p0_late frame_delay
Adelay_ctl_p1 d_ctl_p1 d_ctl_p1_late frame_delay
Adelay_ctl_p2 d_ctl_p2 d_ctl_p2_late frame_delay
Adelay_ctl_p3 d_ctl_p3 d_ctl_p3_late frame_delay
Adelay_ctl_p4 d_ctl_p4 d_ctl_p4_late frame_delay
Adelay_ctl_p5 d_ctl_p5 d_ctl_p5_late frame_delay
Adelay_ctl_p6 d_ctl_p6 d_ctl_p6_late frame_delay
Adelay_ctl_p7 d_ctl_p7 d_ctl_p7_late frame_delay
Adelay_ctl_p8 d_ctl_p8 d_ctl_p8_late frame_delay
Adelay_ctl_p9 d_ctl_p9 d_ctl_p9_late frame_delay
Adelay_ctl_p10 d_ctl_p10 d_ctl_p10_late frame_delay
Adelay_ctl_p11 d_ctl_p11 d_ctl_p11_late frame_delay
Adelay_ctl_p12 d_ctl_p12 d_ctl_p12_late frame_delay
Adelay_ctl_p13 d_ctl_p13 d_ctl_p13_late frame_delay
Adelay_ctl_p14 d_ctl_p14 d_ctl_p14_late frame_delay
Adelay_ctl_p15 d_ctl_p15 d_ctl_p15_late frame_delay
Adelay_ctl_p16 d_ctl_p16 d_ctl_p16_late frame_delay
Adelay_ctl_n0 d_ctl_n0 d_ctl_n0_late frame_delay
Adelay_ctl_n1 d_ctl_n1 d_ctl_n1_late frame_delay
Adelay_ctl_n2 d_ctl_n2 d_ctl_n2_late frame_delay
Adelay_ctl_n3 d_ctl_n3 d_ctl_n3_late frame_delay
Adelay_ctl_n4 d_ctl_n4 d_ctl_n4_late frame_delay
Adelay_ctl_n5 d_ctl_n5 d_ctl_n5_late frame_delay
Adelay_ctl_n6 d_ctl_n6 d_ctl_n6_late frame_delay
Adelay_ctl_n7 d_ctl_n7 d_ctl_n7_late frame_delay
Adelay_ctl_n8 d_ctl_n8 d_ctl_n8_late frame_delay
Adelay_ctl_n9 d_ctl_n9 d_ctl_n9_late frame_delay
Adelay_ctl_n10 d_ctl_n10 d_ctl_n10_late frame_delay
Adelay_ctl_n11 d_ctl_n11 d_ctl_n11_late frame_delay
Adelay_ctl_n12 d_ctl_n12 d_ctl_n12_late frame_delay
Adelay_ctl_n13 d_ctl_n13 d_ctl_n13_late frame_delay
Adelay_ctl_n14 d_ctl_n14 d_ctl_n14_late frame_delay
Adelay_ctl_n15 d_ctl_n15 d_ctl_n15_late frame_delay
Adelay_ctl_n16 d_ctl_n16 d_ctl_n16_late frame_delay
Aoutputs [d_track_late d_arm_late d_start_late d_ctl_p0_late d_ctl_p1_late d_ctl_p2_late d_ctl_p3_late d_ctl_p4_late d_ctl_p5_late d_ctl_p6_late d_ctl_p7_late d_ctl_p8_late d_ctl_p9_late d_ctl_p10_late d_ctl_p11_late d_ctl_p12_late d_ctl_p13_late d_ctl_p14_late d_ctl_p15_late d_ctl_p16_late d_ctl_n0_late d_ctl_n1_late d_ctl_n2_late d_ctl_n3_late d_ctl_n4_late d_ctl_n5_late d_ctl_n6_late d_ctl_n7_late d_ctl_n8_late d_ctl_n9_late d_ctl_n10_late d_ctl_n11_late d_ctl_n12_late d_ctl_n13_late d_ctl_n14_late d_ctl_n15_late d_ctl_n16_late] [track_raw arm_raw start_raw ctl_p0_raw ctl_p1_raw ctl_p2_raw ctl_p3_raw ctl_p4_raw ctl_p5_raw ctl_p6_raw ctl_p7_raw ctl_p8_raw ctl_p9_raw ctl_p10_raw ctl_p11_raw ctl_p12_raw ctl_p13_raw ctl_p14_raw ctl_p15_raw ctl_p16_raw ctl_n0_raw ctl_n1_raw ctl_n2_raw ctl_n3_raw ctl_n4_raw ctl_n5_raw ctl_n6_raw ctl_n7_raw ctl_n8_raw ctl_n9_raw ctl_n10_raw ctl_n11_raw ctl_n12_raw ctl_n13_raw ctl_n14_raw ctl_n15_raw ctl_n16_raw] frame_edge
Adata [d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid] [data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid] data_out
.model data_out dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
Rdrive_track track_raw track {frame_resistance}
Rdrive_arm arm_raw arm {frame_resistance}
Rdrive_start start_raw start {frame_resistance}
Rdrive_ctl_p0 ctl_p0_raw ctl_p0 {frame_resistance}
Rdrive_ctl_p1 ctl_p1_raw ctl_p1 {frame_resistance}
Rdrive_ctl_p2 ctl_p2_raw ctl_p2 {frame_resistance}
Rdrive_ctl_p3 ctl_p3_raw ctl_p3 {frame_resistance}
Rdrive_ctl_p4 ctl_p4_raw ctl_p4 {frame_resistance}
Rdrive_ctl_p5 ctl_p5_raw ctl_p5 {frame_resistance}
Rdrive_ctl_p6 ctl_p6_raw ctl_p6 {frame_resistance}
Rdrive_ctl_p7 ctl_p7_raw ctl_p7 {frame_resistance}
Rdrive_ctl_p8 ctl_p8_raw ctl_p8 {frame_resistance}
Rdrive_ctl_p9 ctl_p9_raw ctl_p9 {frame_resistance}
Rdrive_ctl_p10 ctl_p10_raw ctl_p10 {frame_resistance}
Rdrive_ctl_p11 ctl_p11_raw ctl_p11 {frame_resistance}
Rdrive_ctl_p12 ctl_p12_raw ctl_p12 {frame_resistance}
Rdrive_ctl_p13 ctl_p13_raw ctl_p13 {frame_resistance}
Rdrive_ctl_p14 ctl_p14_raw ctl_p14 {frame_resistance}
Rdrive_ctl_p15 ctl_p15_raw ctl_p15 {frame_resistance}
Rdrive_ctl_p16 ctl_p16_raw ctl_p16 {frame_resistance}
Rdrive_ctl_n0 ctl_n0_raw ctl_n0 {frame_resistance}
Rdrive_ctl_n1 ctl_n1_raw ctl_n1 {frame_resistance}
Rdrive_ctl_n2 ctl_n2_raw ctl_n2 {frame_resistance}
Rdrive_ctl_n3 ctl_n3_raw ctl_n3 {frame_resistance}
Rdrive_ctl_n4 ctl_n4_raw ctl_n4 {frame_resistance}
Rdrive_ctl_n5 ctl_n5_raw ctl_n5 {frame_resistance}
Rdrive_ctl_n6 ctl_n6_raw ctl_n6 {frame_resistance}
Rdrive_ctl_n7 ctl_n7_raw ctl_n7 {frame_resistance}
Rdrive_ctl_n8 ctl_n8_raw ctl_n8 {frame_resistance}
Rdrive_ctl_n9 ctl_n9_raw ctl_n9 {frame_resistance}
Rdrive_ctl_n10 ctl_n10_raw ctl_n10 {frame_resistance}
Rdrive_ctl_n11 ctl_n11_raw ctl_n11 {frame_resistance}
Rdrive_ctl_n12 ctl_n12_raw ctl_n12 {frame_resistance}
Rdrive_ctl_n13 ctl_n13_raw ctl_n13 {frame_resistance}
Rdrive_ctl_n14 ctl_n14_raw ctl_n14 {frame_resistance}
Rdrive_ctl_n15 ctl_n15_raw ctl_n15 {frame_resistance}
Rdrive_ctl_n16 ctl_n16_raw ctl_n16 {frame_resistance}

* CONVERTER
Rinput_p vinp_source vinp 50
Rinput_n vinn_source vinn 50
Xcore vinp vinn vref track arm start ctl_p0 ctl_p1 ctl_p2 ctl_p3 ctl_p4 ctl_p5 ctl_p6 ctl_p7 ctl_p8 ctl_p9 ctl_p10 ctl_p11 ctl_p12 ctl_p13 ctl_p14 ctl_p15 ctl_p16 ctl_n0 ctl_n1 ctl_n2 ctl_n3 ctl_n4 ctl_n5 ctl_n6 ctl_n7 ctl_n8 ctl_n9 ctl_n10 ctl_n11 ctl_n12 ctl_n13 ctl_n14 ctl_n15 ctl_n16 phase level lap vdd 0 adc_core

* START
* The converter comes up in hold, where the top plates hang on off-channel leakage alone, and the
* operating point has no solution without them. They start at the input common mode. The arbiter
* and the phase latch hold while both taps are high, as they are before the first comparison, so
* they start in the state that a win of tap_y leaves.
.ic v(xcore.top_p)=0.5 v(xcore.top_n)=0.5
.ic v(xcore.xsampler.wonx)={vdd} v(xcore.xsampler.wony)=0 v(xcore.xsampler.setq)=0 v(xcore.xsampler.clrq)={vdd}

* OUTPUT CODE
* Reads the data bridge only, so it loads nothing in the converter.
Bcode code 0 V = 1*v(data0) + 2*v(data1) + 4*v(data2) + 8*v(data3) + 16*v(data4) + 32*v(data5) + 64*v(data6) + 128*v(data7) + 256*v(data8) + 512*v(data9)
