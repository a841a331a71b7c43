* adc_ramp: whole converter on code-centre inputs across the range
.include "$ROOT/analog/adc_core.spice"
.include "$ROOT/benches/converter_frame.inc"

* INPUT STEPS
* Codes 64 960 192 832 320 704 448 576 (the 8-point ramp), 511 512 (+-0.5 LSB) and 1 1022 (range ends),
* one per conversion after a dropped first one. Each step lands in the middle of a hold phase.
Vinput_p vinp_source 0 pwl(0.000n 0.500000 550.000n 0.500000 551.000n 0.062988 1550.000n 0.062988 1551.000n 0.937988 2550.000n 0.937988 2551.000n 0.187988 3550.000n 0.187988 3551.000n 0.812988 4550.000n 0.812988 4551.000n 0.312988 5550.000n 0.312988 5551.000n 0.687988 6550.000n 0.687988 6551.000n 0.437988 7550.000n 0.437988 7551.000n 0.562988 8550.000n 0.562988 8551.000n 0.499512 9550.000n 0.499512 9551.000n 0.500488 10550.000n 0.500488 10551.000n 0.001465 11550.000n 0.001465 11551.000n 0.998535)
Vinput_n vinn_source 0 pwl(0.000n 0.500000 550.000n 0.500000 551.000n 0.937012 1550.000n 0.937012 1551.000n 0.062012 2550.000n 0.062012 2551.000n 0.812012 3550.000n 0.812012 3551.000n 0.187012 4550.000n 0.187012 4551.000n 0.687012 5550.000n 0.687012 5551.000n 0.312012 6550.000n 0.312012 6551.000n 0.562012 7550.000n 0.562012 7551.000n 0.437012 8550.000n 0.437012 8551.000n 0.500488 9550.000n 0.500488 9551.000n 0.499512 10550.000n 0.499512 10551.000n 0.998535 11550.000n 0.998535 11551.000n 0.001465)

.control
set num_threads=1
option method=gear
save v(code) v(track) v(vinp_source) v(vinn_source) i(Vsupply) i(Vreference)
tran 0.5n 13.6u

* the j-th fall of track samples conversion j; its word is read during the next frame
let input_difference = v(vinp_source) - v(vinn_source)
let j = 2
while j <= 13
  meas tran sampling_time when v(track)=0.6 fall=$&j
  let read_time = sampling_time + 1.3u
  meas tran sampled_input find input_difference at=$&sampling_time
  meas tran conversion_code find v(code) at=$&read_time
  echo "$&sampled_input $&conversion_code" >> ramp.txt
  let j = j + 1
end
.endc
.end
