comparator offset, secant search on the phase drift near the trip point

.param vcm=0.65

* SUPPLIES
Vdig vdd_dig 0 {vdd}
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_cmp 1

* INPUTS
* Each comparison is a transient of its own, and the search sets both sides with alter before it.
Vinp srcp 0 dc {vcm}
Vinm srcm 0 dc {vcm}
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
* The ring starts disarmed at the operating point of every comparison, is armed at 1 ns and
* released at 4 ns. start stays high to the end, so the lap limit is left out.
Varm arm_src 0 pwl(0 0 1n 0 1.1n {vdd})
Vstart start_src 0 pwl(0 0 4n 0 4.1n {vdd})
Rarm arm_src arm_in 50
Rstart start_src start_in 50
Xarm arm arm_in vdd_dig 0 sg13g2_buf_1
Xstart start start_in vdd_dig 0 sg13g2_buf_1

* DUT
Xring top_p top_n arm start tap_x tap_y vdd_cmp 0 epc_ring
Xsampler tap_x tap_y start phase level lap vdd_cmp 0 epc_sampler
Cphase phase 0 5f                                     ; wire estimate
Clevel level 0 5f                                     ; wire estimate
Clap lap 0 5f                                         ; wire estimate

.control
set num_threads=1
* A 5 ps maximum step holds the drift within 2% of the next tighter step at every corner
* (the note Integration settings of the timing benches). The default step shows a false dead band.
option method=gear reltol=1e-3
save v(tap_x) v(tap_y) v(start) v(level) v(vdd_dig)
set wr_singlescale
set wr_vecnames

* SEARCH SETTINGS
* Every transient opens a plot of its own, so the search keeps its state in the const plot
* and carries each new value over through a shell variable.
setplot const
let vcm = 0.65
let lsb = 1/512
let laps = 12
let comparisons = 3
let pilot_time = 30n
* Some LSB from the trip point a lap drifts by 0.010 to 0.017 of a lap per LSB, and by more near it
* (0.012 to 0.030). A guess at the low end of the far chord lands the first step near the trip
* point, so that three comparisons give the trip point of four within 0.05 mV rms (the note Integration settings of the
* timing benches, section Three comparisons).
let gain_guess = 0.010
let step_limit = 40*lsb
let diff = 0
let diff_before = 0
let drift_before = 0
let stop_time = 4n + pilot_time
let k = 0

echo "comparison,diff_v,drift_s,lap_s,edges" > comparator_offset.csv
while k < comparisons
  let vp = vcm + diff/2
  let vm = vcm - diff/2
  alter vinp dc = $&vp
  alter vinm dc = $&vm
  tran 100p $&stop_time 0 5p

  * EDGES AFTER START
  * Edges are counted on the samples first, so that no measure below asks for an edge that
  * a collapse took away.
  let half = vecmax(v(vdd_dig))/2
  meas tran t_go when v(start)=half rise=1
  let last = length(time) - 1
  let before = last - 1
  let live = time[1,$&last] gt t_go
  let up_x = v(tap_x) gt half
  let up_y = v(tap_y) gt half
  let count_rx = mean((up_x[1,$&last] gt up_x[0,$&before]) * live) * last
  let count_fx = mean((up_x[1,$&last] lt up_x[0,$&before]) * live) * last
  let count_ry = mean((up_y[1,$&last] gt up_y[0,$&before]) * live) * last
  let count_fy = mean((up_y[1,$&last] lt up_y[0,$&before]) * live) * last
  let edges = laps + 1
  if count_rx < edges
    let edges = count_rx
  end
  if count_fx < edges
    let edges = count_fx
  end
  if count_ry < edges
    let edges = count_ry
  end
  if count_fy < edges
    let edges = count_fy
  end
  let edges = floor(edges + 0.5)

  * DRIFT
  * Each edge kind at a tap belongs to one of the two racing edges, so the gap grows by the
  * difference of their periods. Lap 0 is left out where the ring ran far enough.
  let first = 2
  if edges < 3
    let first = 1
  end
  let drift = 0
  let lap_now = 0
  if edges >= 2
    meas tran rx_a when v(tap_x)=half rise=$&first td=$&t_go
    meas tran rx_b when v(tap_x)=half rise=$&edges td=$&t_go
    meas tran fx_a when v(tap_x)=half fall=$&first td=$&t_go
    meas tran fx_b when v(tap_x)=half fall=$&edges td=$&t_go
    meas tran ry_a when v(tap_y)=half rise=$&first td=$&t_go
    meas tran ry_b when v(tap_y)=half rise=$&edges td=$&t_go
    meas tran fy_a when v(tap_y)=half fall=$&first td=$&t_go
    meas tran fy_b when v(tap_y)=half fall=$&edges td=$&t_go
    let span = edges - first
    let drift = 0.5*((ry_b - ry_a) - (fy_b - fy_a) - (rx_b - rx_a) + (fx_b - fx_a))/span
    let lap_now = 0.25*((ry_b - ry_a) + (fy_b - fy_a) + (rx_b - rx_a) + (fx_b - fx_a))/span
  end
  echo "$&k,$&diff,$&drift,$&lap_now,$&edges" >> comparator_offset.csv
  wrdata comparator_offset_$&k v(tap_x) v(tap_y) v(start)

  * NEXT INPUT
  * Secant through the last two comparisons. A chord flatter than the far-field gain gives way
  * to it, because the drift flattens far from the trip point and such a chord overshoots.
  let lap_time = lap_now
  if lap_now <= 0
    let lap_time = stop_time/(laps + 4)
  end
  let gain = gain_guess*lap_time/lsb
  if abs(diff - diff_before) > 1u
    let chord = (drift - drift_before)/(diff - diff_before)
    if chord > gain
      let gain = chord
    end
  end
  * A ring that collapsed within a lap steps by the limit, away from the side its level settled on.
  if edges < 2
    let level_end = v(level)[$&last]
    let drift = 0.5*lap_time*sgn(level_end - half)
    let gain = 0.5*lap_time/step_limit
  end
  let step = -drift/gain
  if abs(step) > step_limit
    let step = step_limit*sgn(step)
  end
  let next_diff = diff + step
  * The stop time is rounded up to the 100 ps print step. A stop time off that grid ended one
  * tt sample with 'timestep too small' at its very last step.
  let next_stop = ceil((t_go + (laps + 1.5)*lap_time)/100p)*100p
  set carry_diff = "$&next_diff"
  set carry_drift = "$&drift"
  set carry_stop = "$&next_stop"

  setplot const
  destroy all
  let diff_before = diff
  let drift_before = $carry_drift
  let diff = $carry_diff
  let stop_time = $carry_stop
  let k = k + 1
end
.endc
.end
