adc_ramp: whole converter on the 8-point ramp of code centres
.include "$ROOT/analog/adc_core.spice"
.include "$ROOT/benches/converter_frame.inc"

* INPUT STEPS
* Code centres of 64 960 192 832 320 704 448 576 (-7/8 to +7/8 of full scale, in alternating
* order), one per conversion after the dropped first one. Each step lands in the middle of a hold.
Vinput_p vinp_source 0 pwl(0 0.5 550n 0.500000 551n 0.062988 1550n 0.062988 1551n 0.937988 2550n 0.937988 2551n 0.187988 3550n 0.187988 3551n 0.812988 4550n 0.812988 4551n 0.312988 5550n 0.312988 5551n 0.687988 6550n 0.687988 6551n 0.437988 7550n 0.437988 7551n 0.562988)
Vinput_n vinn_source 0 pwl(0 0.5 550n 0.500000 551n 0.937012 1550n 0.937012 1551n 0.062012 2550n 0.062012 2551n 0.812012 3550n 0.812012 3551n 0.187012 4550n 0.187012 4551n 0.687012 5550n 0.687012 5551n 0.312012 6550n 0.312012 6551n 0.562012 7550n 0.562012 7551n 0.437012)

.control
set num_threads=1
option method=gear reltol=1e-3
save v(code) v(track) v(vdd) v(vinp_source) v(vinn_source)
tran 0.5n 9.2u
let conversions = 8
source $ROOT/benches/converter_codes.inc
.endc
.end
