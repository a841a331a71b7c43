logic cosimulation smoke test, adc_logic in Icarus through d_cosim

* SUPPLIES
Vdig vdd_dig 0 {vdd}

* STIMULUS
* Laps run only through slots 0 to 3 of the second frame, so those four bits come from phase
* (high) at the lap limit, and the other six from level (low), giving code 960.
Vclk clk 0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)
* Reset must fall after time zero, because Icarus sees no edge on a reset that starts low and
* the flops of each clock edge would stay unknown until that edge.
Vrst rst_n 0 pulse({vdd} 0 0.5n 100p 100p 49.5n 20u)
Vphase phase 0 pulse(0 {vdd} 5n 100p 100p 10u 20u)
Vlevel level 0 pulse({vdd} 0 5n 100p 100p 10u 20u)
Vlap_train lap_train 0 pulse(0 {vdd} 1100n 100p 100p 1n 2.2n)
Vlap_gate lap_gate 0 pulse(0 1 1100n 100p 100p 410n 10u)
Blap lap 0 V = v(lap_train)*v(lap_gate)

* LOGIC
* Every input bridge has in_low equal to in_high, because an edge through x counts twice.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/adc_logic.vvp"]
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
Ain [clk rst_n phase level lap] [d_clk d_rst_n d_phase d_level d_lap] to_logic
Alogic [d_clk d_rst_n d_phase d_level d_lap] [d_track d_arm d_start d_ctl_p16 d_ctl_p15 d_ctl_p14 d_ctl_p13 d_ctl_p12 d_ctl_p11 d_ctl_p10 d_ctl_p9 d_ctl_p8 d_ctl_p7 d_ctl_p6 d_ctl_p5 d_ctl_p4 d_ctl_p3 d_ctl_p2 d_ctl_p1 d_ctl_p0 d_ctl_n16 d_ctl_n15 d_ctl_n14 d_ctl_n13 d_ctl_n12 d_ctl_n11 d_ctl_n10 d_ctl_n9 d_ctl_n8 d_ctl_n7 d_ctl_n6 d_ctl_n5 d_ctl_n4 d_ctl_n3 d_ctl_n2 d_ctl_n1 d_ctl_n0 d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid] logic
Aout [d_track d_arm d_start d_ctl_p16 d_ctl_p15 d_ctl_p14 d_ctl_p13 d_ctl_p12 d_ctl_p11 d_ctl_p10 d_ctl_p9 d_ctl_p8 d_ctl_p7 d_ctl_p6 d_ctl_p5 d_ctl_p4 d_ctl_p3 d_ctl_p2 d_ctl_p1 d_ctl_p0 d_ctl_n16 d_ctl_n15 d_ctl_n14 d_ctl_n13 d_ctl_n12 d_ctl_n11 d_ctl_n10 d_ctl_n9 d_ctl_n8 d_ctl_n7 d_ctl_n6 d_ctl_n5 d_ctl_n4 d_ctl_n3 d_ctl_n2 d_ctl_n1 d_ctl_n0 d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid] [track_raw arm_raw start_raw ctl_p16_raw ctl_p15_raw ctl_p14_raw ctl_p13_raw ctl_p12_raw ctl_p11_raw ctl_p10_raw ctl_p9_raw ctl_p8_raw ctl_p7_raw ctl_p6_raw ctl_p5_raw ctl_p4_raw ctl_p3_raw ctl_p2_raw ctl_p1_raw ctl_p0_raw ctl_n16_raw ctl_n15_raw ctl_n14_raw ctl_n13_raw ctl_n12_raw ctl_n11_raw ctl_n10_raw ctl_n9_raw ctl_n8_raw ctl_n7_raw ctl_n6_raw ctl_n5_raw ctl_n4_raw ctl_n3_raw ctl_n2_raw ctl_n1_raw ctl_n0_raw data9_raw data8_raw data7_raw data6_raw data5_raw data4_raw data3_raw data2_raw data1_raw data0_raw valid_raw] from_logic

* OUTPUT BUFFERS
Xbuf_track track track_raw vdd_dig 0 sg13g2_buf_1
Xbuf_arm arm arm_raw vdd_dig 0 sg13g2_buf_1
Xbuf_start start start_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_p16 ctl_p16 ctl_p16_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_p15 ctl_p15 ctl_p15_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_p14 ctl_p14 ctl_p14_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_p13 ctl_p13 ctl_p13_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_p12 ctl_p12 ctl_p12_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_p11 ctl_p11 ctl_p11_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_p10 ctl_p10 ctl_p10_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_p9 ctl_p9 ctl_p9_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_p8 ctl_p8 ctl_p8_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_p7 ctl_p7 ctl_p7_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_p6 ctl_p6 ctl_p6_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_p5 ctl_p5 ctl_p5_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_p4 ctl_p4 ctl_p4_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_p3 ctl_p3 ctl_p3_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_p2 ctl_p2 ctl_p2_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_p1 ctl_p1 ctl_p1_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_p0 ctl_p0 ctl_p0_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_n16 ctl_n16 ctl_n16_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_n15 ctl_n15 ctl_n15_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_n14 ctl_n14 ctl_n14_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_n13 ctl_n13 ctl_n13_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_n12 ctl_n12 ctl_n12_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_n11 ctl_n11 ctl_n11_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_n10 ctl_n10 ctl_n10_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_n9 ctl_n9 ctl_n9_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_n8 ctl_n8 ctl_n8_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_n7 ctl_n7 ctl_n7_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_n6 ctl_n6 ctl_n6_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_n5 ctl_n5 ctl_n5_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_n4 ctl_n4 ctl_n4_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_n3 ctl_n3 ctl_n3_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_n2 ctl_n2 ctl_n2_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_n1 ctl_n1 ctl_n1_raw vdd_dig 0 sg13g2_buf_1
Xbuf_ctl_n0 ctl_n0 ctl_n0_raw vdd_dig 0 sg13g2_buf_1
Xbuf_data9 data9 data9_raw vdd_dig 0 sg13g2_buf_1
Xbuf_data8 data8 data8_raw vdd_dig 0 sg13g2_buf_1
Xbuf_data7 data7 data7_raw vdd_dig 0 sg13g2_buf_1
Xbuf_data6 data6 data6_raw vdd_dig 0 sg13g2_buf_1
Xbuf_data5 data5 data5_raw vdd_dig 0 sg13g2_buf_1
Xbuf_data4 data4 data4_raw vdd_dig 0 sg13g2_buf_1
Xbuf_data3 data3 data3_raw vdd_dig 0 sg13g2_buf_1
Xbuf_data2 data2 data2_raw vdd_dig 0 sg13g2_buf_1
Xbuf_data1 data1 data1_raw vdd_dig 0 sg13g2_buf_1
Xbuf_data0 data0 data0_raw vdd_dig 0 sg13g2_buf_1
Xbuf_valid valid valid_raw vdd_dig 0 sg13g2_buf_1

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd_dig ctl_p0 ctl_n0 track arm start valid data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
tran 1n 2150n 0 5n

meas tran vdig find v(vdd_dig) at=1n
let half_vdd = vdig/2
meas tran t_track_fall when v(track)=half_vdd fall=1
meas tran t_start_rise when v(start)=half_vdd rise=11
meas tran t_start_fall when v(start)=half_vdd fall=11
meas tran t_valid_rise when v(valid)=half_vdd rise=1
let track_fall_ns = t_track_fall*1e9
let start_width_ns = (t_start_fall - t_start_rise)*1e9
let valid_rise_ns = t_valid_rise*1e9

* RESET STATE
meas tran p0_reset find v(ctl_p0) at=10n
meas tran n0_reset find v(ctl_n0) at=10n
meas tran track_reset find v(track) at=10n
let reset_state_ok = (p0_reset gt half_vdd)*(n0_reset gt half_vdd)*(track_reset lt half_vdd)

* EDGE COUNTS
let points = length(time)
let arm_high = v(arm) gt half_vdd
let start_high = v(start) gt half_vdd
let arm_rises = floor(0.5 + mean(arm_high[1,points-1] gt arm_high[0,points-2])*(points-1))
let start_rises = floor(0.5 + mean(start_high[1,points-1] gt start_high[0,points-2])*(points-1))

* FINAL CODE
let last = points - 1
let code = 0
let weight = 1
foreach node data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
  let bit_now = v($node)
  if bit_now[last] > half_vdd
    let code = code + weight
  end
  let weight = 2*weight
end

echo "reset_state_ok = $&reset_state_ok"
echo "track_fall_ns = $&track_fall_ns"
echo "start_width_ns = $&start_width_ns"
echo "valid_rise_ns = $&valid_rise_ns"
echo "arm_rises = $&arm_rises"
echo "start_rises = $&start_rises"
echo "code = $&code"
.endc

.end
