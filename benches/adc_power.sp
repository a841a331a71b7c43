* adc_power: whole converter on a -1 dBFS tone at 15/32 of the sample rate
.include "$ROOT/analog/adc_core.spice"
.include "$ROOT/benches/converter_frame.inc"

* INPUT TONE
* 468.75 kHz gives 15 cycles in 32 conversions. 0.4456 V per side is -1 dBFS of the 2 Vpp range.
Vinput_p vinp_source 0 sin(0.5 0.4456 468.75k 0 0 0)
Vinput_n vinn_source 0 sin(0.5 -0.4456 468.75k 0 0 0)

.control
set num_threads=1
option method=gear
save v(code) v(valid) i(Vsupply) i(Vreference) v(vdd) v(vref)
tran 0.5n 34u

* first valid word marks the end of the second conversion, so the first is dropped
meas tran valid_time when v(valid)=0.5 rise=1
let window_start = valid_time - 1u
let window_end = valid_time + 31u
let supply_power = -v(vdd) * i(Vsupply)
let reference_power = -v(vref) * i(Vreference)
meas tran vdd_power avg supply_power from=$&window_start to=$&window_end
meas tran vref_power avg reference_power from=$&window_start to=$&window_end
let power_vdd_uw = vdd_power * 1e6
let power_vref_uw = vref_power * 1e6
let power_uw = power_vdd_uw + power_vref_uw
echo "power_vdd_uw = $&power_vdd_uw"
echo "power_vref_uw = $&power_vref_uw"
echo "power_uw = $&power_uw"

let k = 0
while k < 32
  let t = valid_time + 0.5u + k*1u
  meas tran conversion_code find v(code) at=$&t
  echo "$&t $&conversion_code" >> codes.txt
  let k = k + 1
end
.endc
.end
