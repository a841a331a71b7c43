comparator offset, phase drift at -1 and +1 LSB about the common mode

.param vcm=0.75 lsb={1/512}
.param d0={-lsb} d1={lsb}

* SUPPLIES
Vdig vdd_dig 0 {vdd}
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_cmp 1

* INPUTS
* The step lands in the reset half-cycle, as a DAC update would.
Vinp srcp 0 pwl(0 {vcm+d0/2} 103.75n {vcm+d0/2} 104.75n {vcm+d1/2})
Vinm srcm 0 pwl(0 {vcm-d0/2} 103.75n {vcm-d0/2} 104.75n {vcm-d1/2})
Rinp srcp top_p 50
Rinm srcm top_n 50

* LUMPED ARRAYS
XCp1 top_p 0 cap_cmim w=21.6u l=21.6u
XCp2 top_p 0 cap_cmim w=21.6u l=21.6u
XCp3 top_p 0 cap_cmim w=21.6u l=21.6u
XCp4 top_p 0 cap_cmim w=21.6u l=21.6u
XCn1 top_n 0 cap_cmim w=21.6u l=21.6u
XCn2 top_n 0 cap_cmim w=21.6u l=21.6u
XCn3 top_n 0 cap_cmim w=21.6u l=21.6u
XCn4 top_n 0 cap_cmim w=21.6u l=21.6u

* CONTROL EDGES
* A short window while the ring is disarmed leaves halt defined before the first slot.
Varm arm_src 0 pulse(0 {vdd} 5n 100p 100p 1u 2u)
Vwin win_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 30n 0 30.1n {vdd} 92.5n {vdd} 92.6n 0 123.75n 0 123.85n {vdd} 186.25n {vdd} 186.35n 0)
Rarm arm_src arm_in 50
Rwin win_src win_in 50
Xarm arm arm_in vdd_dig 0 sg13g2_buf_1
Xwin window win_in vdd_dig 0 sg13g2_buf_1

* LAP LIMIT
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model lap_limit d_cosim simulation="ivlng" sim_args=["$ROOT/build/lap_limit.vvp"]
Abridge_in [lap window] [lap_d window_d] to_digital
Alimit [lap_d window_d] [halt_d start_d] lap_limit
Abridge_out [halt_d start_d] [halt start_pre] to_analog
Xstart start start_pre vdd_dig 0 sg13g2_buf_1

* DUT
Xring top_p top_n arm start tap_x tap_y vdd_cmp 0 epc_ring
Xsampler tap_x tap_y start phase level lap vdd_cmp 0 epc_sampler
Cphase phase 0 5f                                     ; wire estimate
Clevel level 0 5f                                     ; wire estimate
Clap lap 0 5f                                         ; wire estimate

.control
set num_threads=1
* reltol 1e-3 halves the run time. On two tt samples the offset moved by 0.06 and 0.28 mV
* against reltol 1e-4, far below the spread between samples.
option method=gear reltol=1e-3
save v(tap_x) v(tap_y) v(start) v(halt)
tran 100p 190n

* EDGES
set wr_singlescale
set wr_vecnames
wrdata comparator_offset.data v(tap_x) v(tap_y) v(start) v(halt)

* SLOTS
echo "slot,diff_lsb,t_open,t_close" > comparator_offset.csv
echo "0,-1,30e-9,92.5e-9" >> comparator_offset.csv
echo "1,1,123.75e-9,186.25e-9" >> comparator_offset.csv
.endc
.end
