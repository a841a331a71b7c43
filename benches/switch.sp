Bootstrapped switch pair, tracking, hold droop and device voltages

* SUPPLIES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vreference vref_source 0 {vref}
rreference vref_source vref 10

* INPUTS
* Frame 1 samples 0 V and 1 V for the droop, frame 2 steps to 0.95 V and 0.05 V at the start of its track.
vinp_source vinp_source 0 pwl(0 0 1040n 0 1040.1n 0.95)
vinn_source vinn_source 0 pwl(0 1 1040n 1 1040.1n 0.05)
rinp vinp_source vinp 50
rinn vinn_source vinn 50

* TRACK AND LIFT
vtrack track_source 0 pwl(0 0 40n 0 40.1n {vdd} 102.5n {vdd} 102.6n 0 1040n 0 1040.1n {vdd} 1102.5n {vdd} 1102.6n 0)
xtrack track track_source vdd 0 sg13g2_buf_1
* The lift moves 1.5 ns after the track edge, after both switch gates are low, and the drop
* follows it by a gate delay as in adc_core.
vlift lift_source 0 pwl(0 {vdd} 104n {vdd} 104.1n 0 1040n 0 1040.1n {vdd})
xlift lift lift_source vdd 0 sg13g2_buf_1
vdrop drop_source 0 pwl(0 0 104.05n 0 104.15n {vdd} 1040n {vdd} 1040.1n 0)
xdrop drop drop_source vdd 0 sg13g2_buf_1

* SWITCHES
xswp vinp top_p vinn track vdd 0 bootstrap_switch
xswn vinn top_n vinp track vdd 0 bootstrap_switch

* LUMPED ARRAYS
xdrivep lift lift_p vref vdd 0 cdac_driver wn=1u wp=2u
xdriven lift lift_n vref vdd 0 cdac_driver wn=1u wp=2u
xdrivedp drop drop_p vref vdd 0 cdac_driver wn=1u wp=2u
xdrivedn drop drop_n vref vdd 0 cdac_driver wn=1u wp=2u
xliftp top_p lift_p cap_cmim w=21.5u l=21.5u
xliftn top_n lift_n cap_cmim w=21.5u l=21.5u
xdropp top_p drop_p cap_cmim w=13.17u l=13.17u       ; 48 of 512 units
xdropn top_n drop_n cap_cmim w=13.17u l=13.17u
xrestp1 top_p 0 cap_cmim w=20.12u l=20.12u
xrestp2 top_p 0 cap_cmim w=20.12u l=20.12u
xrestp3 top_p 0 cap_cmim w=20.12u l=20.12u
xrestn1 top_n 0 cap_cmim w=20.12u l=20.12u
xrestn2 top_n 0 cap_cmim w=20.12u l=20.12u
xrestn3 top_n 0 cap_cmim w=20.12u l=20.12u
xgatesp top_p 0 cap_cmim w=6.6u l=6.6u
xgatesn top_n 0 cap_cmim w=6.6u l=6.6u
ctopp top_p 0 40f
ctopn top_n 0 40f

* START
* The first frame opens in hold, where the top plates hang on off-channel leakage alone and the
* operating point has no solution at slow_cold. They start at the first frame's inputs.
.ic v(top_p)=0 v(top_n)=1

.control
set num_threads=1
option method=gear reltol=1e-4
save v(top_n) v(top_p) v(track) v(vdd) v(vinn) v(vinp) v(xswn.boost) v(xswn.bottom) v(xswn.clamp) v(xswn.gate) v(xswn.pgate) v(xswn.trackb) v(xswp.boost) v(xswp.bottom) v(xswp.clamp) v(xswp.gate) v(xswp.pgate) v(xswp.trackb) v(xswp.release) v(xswn.release) v(vinp_source) v(vinn_source)
tran 50p 1110n

* SETTLING AND DROOP
* vref is 1 V at every corner, so one LSB is 1/512 V.
let held = v(top_p) - v(top_n)
let tracking_error = v(top_p) - v(top_n) - v(vinp_source) + v(vinn_source)
meas tran diff_start find held at=110n
meas tran diff_end find held at=1039.9n
meas tran diff_track find tracking_error at=1102.5n
let droop_lsb = abs(diff_end - diff_start)*512*937.5/929.9
let settling_lsb = abs(diff_track)*512
echo "droop_lsb = $&droop_lsb"
echo "settling_lsb = $&settling_lsb"

* DEVICE VOLTAGES
let max_device_v = 0
foreach across v(xswp.gate)-v(top_p) v(xswp.gate)-v(vinp) v(vinp)-v(top_p) -v(vinn) -v(top_p) v(top_p)-v(vinn) v(xswp.gate)-v(xswp.boost) v(xswp.gate)-v(vdd) v(vdd)-v(xswp.boost) v(xswp.trackb) v(xswp.trackb)-v(xswp.bottom) v(xswp.bottom) v(xswp.gate)-v(xswp.bottom) v(vinp)-v(xswp.bottom) v(xswp.pgate)-v(xswp.boost) v(xswp.pgate)-v(xswp.gate) v(track)-v(vdd) v(track)-v(xswp.pgate) v(xswp.pgate)-v(vdd) v(track)-v(xswp.bottom) v(xswp.pgate)-v(xswp.bottom) v(xswp.gate)-v(xswp.pgate) v(vdd)-v(xswp.clamp) v(vdd)-v(xswp.gate) v(xswp.gate)-v(xswp.clamp) v(xswp.trackb)-v(xswp.clamp) v(xswp.clamp) v(track)-v(xswp.trackb) v(xswp.trackb)-v(vdd) v(track) v(xswp.release) v(xswp.release)-v(xswp.bottom) v(xswp.release)-v(vdd) v(track)-v(xswp.release)
  let term = vecmax(abs($across))
  if term > max_device_v
    let max_device_v = term
  end
end

foreach across v(xswn.gate)-v(top_n) v(xswn.gate)-v(vinn) v(vinn)-v(top_n) -v(vinp) -v(top_n) v(top_n)-v(vinp) v(xswn.gate)-v(xswn.boost) v(xswn.gate)-v(vdd) v(vdd)-v(xswn.boost) v(xswn.trackb) v(xswn.trackb)-v(xswn.bottom) v(xswn.bottom) v(xswn.gate)-v(xswn.bottom) v(vinn)-v(xswn.bottom) v(xswn.pgate)-v(xswn.boost) v(xswn.pgate)-v(xswn.gate) v(track)-v(xswn.pgate) v(xswn.pgate)-v(vdd) v(track)-v(xswn.bottom) v(xswn.pgate)-v(xswn.bottom) v(xswn.gate)-v(xswn.pgate) v(vdd)-v(xswn.clamp) v(vdd)-v(xswn.gate) v(xswn.gate)-v(xswn.clamp) v(xswn.trackb)-v(xswn.clamp) v(xswn.clamp) v(track)-v(xswn.trackb) v(xswn.trackb)-v(vdd) v(xswn.release) v(xswn.release)-v(xswn.bottom) v(xswn.release)-v(vdd) v(track)-v(xswn.release)
  let term = vecmax(abs($across))
  if term > max_device_v
    let max_device_v = term
  end
end
echo "max_device_v = $&max_device_v"
.endc

.end
