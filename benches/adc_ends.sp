adc_ends: whole converter at mid-scale and near both ends of the range
.include "$ROOT/analog/adc_core.spice"
.include "$ROOT/benches/converter_frame.inc"

* INPUT STEPS
* +0.5 LSB and -0.5 LSB about mid-scale, then the code centres of 2 and 1021, one per conversion
* after the dropped first one.
Vinput_p vinp_source 0 pwl(0 0.5 550n 0.500000 551n 0.500488 1550n 0.500488 1551n 0.499512 2550n 0.499512 2551n 0.002441 3550n 0.002441 3551n 0.997559)
Vinput_n vinn_source 0 pwl(0 0.5 550n 0.500000 551n 0.499512 1550n 0.499512 1551n 0.500488 2550n 0.500488 2551n 0.997559 3550n 0.997559 3551n 0.002441)

.control
set num_threads=1
option method=gear reltol=1e-3
save v(code) v(track) v(vdd) v(vinp_source) v(vinn_source)
tran 0.5n 5.2u
let conversions = 4
source $ROOT/benches/converter_codes.inc
.endc
.end
