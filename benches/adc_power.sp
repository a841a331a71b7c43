adc_power: whole converter on a -1 dBFS tone at 4/9 of the sample rate
.include "$ROOT/analog/adc_core.spice"
.include "$ROOT/benches/converter_frame.inc"

* INPUT TONE
* 444.44 kHz gives 4 cycles in 9 conversions, and 0.4456 V a side is -1 dBFS of the 2 Vpp range.
* The phase puts the first kept sample on mid-scale. Track falls at 1188.76 ns, and the tracking lag
* (about 3.1 ns, 0.5 degree) and the converter's offset were taken from a run's fit, last with the
* comparator at 0.65 V and the refitted frame drivers, whose fit placed the first sample 0.55 LSB
* below mid-scale (0.069 degree).
Vinput_p vinp_source 0 sin(0.5 0.4456 444.4444k 0 0 170.312)
Vinput_n vinn_source 0 sin(0.5 -0.4456 444.4444k 0 0 170.312)

.control
set num_threads=1
option method=gear reltol=1e-3
save v(code) v(track) v(lap) v(vdd) v(vref) v(vinp_source) v(vinn_source) i(Vsupply) i(Vreference)
tran 0.5n 10.2u

* POWER
* Frames 1 to 9 run from 1.125 us to 10.125 us, after the dropped first frame.
let supply_power = -v(vdd) * i(Vsupply)
let reference_power = -v(vref) * i(Vreference)
meas tran vdd_power avg supply_power from=1.125u to=10.125u
meas tran vref_power avg reference_power from=1.125u to=10.125u
let power_vdd_uw = vdd_power * 1e6
let power_vref_uw = vref_power * 1e6
let power_uw = power_vdd_uw + power_vref_uw
echo "power_vdd_uw = $&power_vdd_uw"
echo "power_vref_uw = $&power_vref_uw"
echo "power_uw = $&power_uw"

* LAPS
let points = length(time)
let lap_high = v(lap) gt vecmax(v(vdd))/2
let in_window = (time ge 1.125u) * (time le 10.125u)
let lap_rises = lap_high[1,points-1] gt lap_high[0,points-2]
let window_rises = lap_rises * in_window[1,points-1]
let laps_per_conversion = mean(window_rises) * (points - 1) / 9
echo "laps_per_conversion = $&laps_per_conversion"

* CODES
let conversions = 9
source $ROOT/benches/converter_codes.inc
.endc
.end
