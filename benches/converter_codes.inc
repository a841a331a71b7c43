* Conversion k (1 to conversions) is sampled at the (k+1)-th fall of track, after the dropped first
* frame, and its word is registered when the next frame starts, 1 us later.
.control
let vdd_half = vecmax(v(vdd))/2
let input_difference = v(vinp_source) - v(vinn_source)
let k = 1
while k <= conversions
  let fall = k + 1
  meas tran sampling_time when v(track)=vdd_half fall=$&fall
  let read_time = sampling_time + 0.96u
  meas tran sampled_input find input_difference at=$&sampling_time
  meas tran conversion_code find v(code) at=$&read_time
  echo "$&sampled_input $&conversion_code" >> codes.txt
  let k = k + 1
end
.endc
