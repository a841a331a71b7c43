* run at tt, 1.2 V, 27 C
.param vdd=1.2
.include cells.spice
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd_cmp 1
Vcmp vdd_cmp vdd_ring 0
Xring top_p top_n arm start tap_x tap_y vdd_ring 0 epc_ring
Xsampler tap_x tap_y start phase level lap vdd_ring 0 epc_sampler
.control
set num_threads=1
option method=gear reltol=1e-3
save i(Vcmp) v(phase) v(level) v(lap) v(halt) v(start)
tran 100p 405n 0 5p
let diffs = vector(4)
let diffs[0] = 64
let diffs[1] = 0.5
let diffs[2] = -0.5
let diffs[3] = 450.56
let k = 0
while k < 4
let t_open = 30n + k*93.75n
let t_shut = t_open + 62.4n
meas tran lap_begin when v(lap)=$&half rise=4 td=$&t_open
meas tran lap_end when v(lap)=$&half rise=14 td=$&t_open
let k = k + 1
end
.endc
.param vdd=1.2
.end
