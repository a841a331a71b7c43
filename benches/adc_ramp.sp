adc_ramp: whole converter on the 8-point ramp of code centres
.include "$ROOT/analog/adc_core.spice"
.include "$ROOT/benches/converter_frame.inc"

* INPUT STEPS
* Code centres of 2 1021 511 893 130 638 385 512, one per conversion after the dropped first one.
* 511 and 512 are the -0.5 and +0.5 LSB inputs about mid-scale, 2 and 1021 the range ends, and
* every step between them is large. Each step lands in the middle of a hold.
Vinput_p vinp_source 0 pwl(0 0.5 550n 0.500000 551n 0.002441 1550n 0.002441 1551n 0.997559 2550n 0.997559 2551n 0.499512 3550n 0.499512 3551n 0.872559 4550n 0.872559 4551n 0.127441 5550n 0.127441 5551n 0.623535 6550n 0.623535 6551n 0.376465 7550n 0.376465 7551n 0.500488)
Vinput_n vinn_source 0 pwl(0 0.5 550n 0.500000 551n 0.997559 1550n 0.997559 1551n 0.002441 2550n 0.002441 2551n 0.500488 3550n 0.500488 3551n 0.127441 4550n 0.127441 4551n 0.872559 5550n 0.872559 5551n 0.376465 6550n 0.376465 6551n 0.623535 7550n 0.623535 7551n 0.499512)

.control
set num_threads=1
option method=gear reltol=1e-3
save v(code) v(track) v(vdd) v(vinp_source) v(vinn_source)
tran 0.5n 9.2u
let conversions = 8
source $ROOT/benches/converter_codes.inc
.endc
.end
