comparator energy, ring and sampler with the lap limit

.param vcm=0.65 lsb={1/512}
.param d0={64*lsb} d1={-64*lsb} d2={64*lsb} d3={0.5*lsb} d4={-0.5*lsb} d5=0.88 d6=-0.88 d7={64*lsb}

* SUPPLIES
Vdig vdd_dig 0 {vdd}
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_cmp 1
Vcmp vdd_cmp vdd_ring 0                               ; ammeter for ring and sampler

* INPUTS
* Each step lands in a reset half-cycle, like a DAC update, so every comparison starts
* from the state that the previous one left behind.
Vinp srcp 0 pwl(0 {vcm+d0/2} 103.75n {vcm+d0/2} 104.75n {vcm+d1/2} 197.5n {vcm+d1/2} 198.5n {vcm+d2/2} 291.25n {vcm+d2/2} 292.25n {vcm+d3/2} 385n {vcm+d3/2} 386n {vcm+d4/2} 478.75n {vcm+d4/2} 479.75n {vcm+d5/2} 572.5n {vcm+d5/2} 573.5n {vcm+d6/2} 666.25n {vcm+d6/2} 667.25n {vcm+d7/2})
Vinm srcm 0 pwl(0 {vcm-d0/2} 103.75n {vcm-d0/2} 104.75n {vcm-d1/2} 197.5n {vcm-d1/2} 198.5n {vcm-d2/2} 291.25n {vcm-d2/2} 292.25n {vcm-d3/2} 385n {vcm-d3/2} 386n {vcm-d4/2} 478.75n {vcm-d4/2} 479.75n {vcm-d5/2} 572.5n {vcm-d5/2} 573.5n {vcm-d6/2} 666.25n {vcm-d6/2} 667.25n {vcm-d7/2})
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
Varm arm_src 0 pulse(0 {vdd} 5n 100p 100p 1u 2u)
* The lap limit clears halt only on a falling window, so a short window is given while
* the ring is disarmed to leave halt defined before the first comparison.
Vwin win_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 30n 0 30.1n {vdd} 92.5n {vdd} 92.6n 0 123.75n 0 123.85n {vdd} 186.25n {vdd} 186.35n 0 217.5n 0 217.6n {vdd} 280n {vdd} 280.1n 0 311.25n 0 311.35n {vdd} 373.75n {vdd} 373.85n 0 405n 0 405.1n {vdd} 467.5n {vdd} 467.6n 0 498.75n 0 498.85n {vdd} 561.25n {vdd} 561.35n 0 592.5n 0 592.6n {vdd} 655n {vdd} 655.1n 0 686.25n 0 686.35n {vdd} 748.75n {vdd} 748.85n 0)
Rarm arm_src arm_in 50
Rwin win_src win_in 50
Xarm arm arm_in vdd_dig 0 sg13g2_buf_1
Xwin window win_in vdd_dig 0 sg13g2_buf_1

* LAP LIMIT
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model lap_limit d_cosim simulation="ivlng" sim_args=["$ROOT/build/lap_limit.vvp"]
* The counter runs as RTL with no delay of its own, so a delay gate stands in for its flop and
* AND gate. Start then falls about a lap of stages after the edge that fires the limit, and the
* edges still in flight reach the taps again before the reset stops them.
Xlap_buffer lap_logic lap vdd_dig 0 sg13g2_buf_1
Abridge_in [lap_logic window] [lap_d window_d] to_digital
Alimit [lap_d window_d] [halt_d start_d] lap_limit
Abridge_out [halt_d start_d] [halt start_raw] to_analog
Xstart_delay start_pre start_raw vdd_dig 0 sg13g2_dlygate4sd3_1
Xstart start start_pre vdd_dig 0 sg13g2_buf_1

* DUT
Xring top_p top_n arm start tap_x tap_y vdd_ring 0 epc_ring
Xsampler tap_x tap_y start phase level lap vdd_ring 0 epc_sampler
Cphase phase 0 5f                                     ; wire estimate
Clevel level 0 5f                                     ; wire estimate
Clap lap 0 5f                                         ; wire estimate

.control
set num_threads=1
* Edge timing needs a 5 ps maximum step: the energy ratio, lap time and bits hold within 2% of
* the next tighter step at every corner (the note Integration settings of the timing benches).
option method=gear reltol=1e-3
save i(Vcmp) v(phase) v(level) v(lap) v(halt) v(start)
tran 100p 780n 0 5p

* SLOTS
let half = vecmax(v(lap))/2
echo "slot,diff_lsb,charge_c,level,phase,halt,laps,lap_charge_c" > comparator_energy.csv
let diffs = vector(8)
let diffs[0] = 64
let diffs[1] = -64
let diffs[2] = 64
let diffs[3] = 0.5
let diffs[4] = -0.5
let diffs[5] = 450.56
let diffs[6] = -450.56
let diffs[7] = 64
let k = 0
while k < 8
  let t_open = 30n + k*93.75n
  let t_shut = t_open + 62.4n
  let t_read = t_open + 70n
  let t_next = t_open + 93.75n
  meas tran q_slot integ i(Vcmp) from=$&t_open to=$&t_next
  meas tran level_slot find v(level) at=$&t_shut
  meas tran phase_slot find v(phase) at=$&t_read
  meas tran halt_slot find v(halt) at=$&t_shut
  let diff = diffs[k]
  let charge = q_slot

  * Supply charge over ten whole laps, rising lap edges 4 to 14, while the limit
  * keeps a 0.5 LSB comparison running. A lost edge leaves laps at 0.
  let laps = 0
  let lap_charge = 0
  if abs(diff) < 1
    meas tran lap_begin when v(lap)=$&half rise=4 td=$&t_open
    meas tran lap_end when v(lap)=$&half rise=14 td=$&t_open
    meas tran q_laps integ i(Vcmp) from=$&lap_begin to=$&lap_end
    if lap_end < t_shut
      let laps = 10
      let lap_charge = q_laps
    end
    unlet lap_begin lap_end q_laps
  end
  echo "$&k,$&diff,$&charge,$&level_slot,$&phase_slot,$&halt_slot,$&laps,$&lap_charge" >> comparator_energy.csv
  let k = k + 1
end

* LAP TIME
* Edges that run past the window belong to the next slot, so no lap time is given.
let t_open = 30n + 3*93.75n
let t_shut = t_open + 62.4n
meas tran lap_first when v(lap)=$&half rise=2 td=$&t_open
meas tran lap_last when v(lap)=$&half rise=12 td=$&t_open
if lap_last < t_shut
  let lap_time_ns = (lap_last - lap_first)/10*1e9
  print lap_time_ns
else
  echo "lap edges of slot 3 run past its window"
end
.endc
.end
