# Mid-scale sample of the power run missed by the tracking lag

The adc_power tone is phased so that one of its nine samples lands on mid-scale, which makes the
record exercise the comparator at its trip point. The first phasing put the zero crossing at the
track edge (1188.76 ns, read from an adc_ends run), and the bench judged the sample from the input
recorded at that edge.

`signoff sim signoff/adc.toml adc_power --corner tt` at commit 885f72b read codes
508 671 217 908 64 959 121 801 360, with SINAD 61.7 dB, every code within 0 LSB of the ideal
quantizer of the fitted sine, 14.57 uW and 117.4 laps a conversion. The recorded input of the
first sample was 0.009 LSB from mid-scale, yet its code was 508. The errors of all nine codes
followed the slope of the tone, about -4 LSB at the steepest point, and the fit placed the
samples 0.50 degree (3.1 ns) before the track edge. The top plates follow the input through the
switch and the 50 ohm source with a lag of that size, which is well inside the tracking budget
but moves the effective sampling instant.

The bench now judges the mid-scale sample on the fitted sine at each sample (the 511 to 512
transition is 511.5 on the fitted code scale), so tracking lag and offset are included. The
tone's phase was moved by 0.448 degree, taken from the same fit, which puts the first kept
sample within about 0.2 LSB of mid-scale.

The resized ring moved the sample again. `signoff sim signoff/adc.toml adc_power --corner tt` on the drawn ring of attempt O9 (the NAND's start pull-up still at 1.2 um, before commit 6d93e1c) read codes 511 670 214 912 56 966 111 808 354, SINAD 63.5 dB, every code within 0 LSB of the fitted sine's quantizer, 25.34 uW and 102.1 laps a conversion, but the fit put the first kept sample at 510.80, 0.70 LSB below mid-scale, against the row's 0.5 LSB. At the fitted amplitude of 462 codes a radian that is 0.085 degree of the tone, so the phase went from 170.246 to 170.331 degrees. The clean-clone CI runs at commits 577a399 and b9917f1 then read codes 512 666 220 904 65 958 119 803 356 and a mid-scale sample 0.26 LSB from mid-scale, on the ring as built with the 22-unit group.

The comparator at 0.65 V (bot5 and bot7 dropping with the lift, starving devices 1.8/0.64 um, botc 23 units) moved it once more. The clean-clone CI run at commit af15a3b read codes 512 666 221 904 66 958 119 803 356, 23.44 uW and 92.6 laps a conversion, and the fit put the first kept sample at 512.20, 0.695 LSB above mid-scale, so the row failed. At the fitted 453 codes a radian that is 0.088 degree, and the phase went from 170.331 to 170.243 degrees.

The frame drivers were then refitted (the note on the frame drivers), which moves every sampling instant by a few picoseconds and the tracking lag with it. `signoff sim signoff/adc.toml adc_power --corner tt` at the phase of 170.243 degrees read codes 511 667 220 904 65 958 120 802 357, 23.20 uW and 91.8 laps a conversion, and the fit put the first kept sample at 510.95, 0.546 LSB below mid-scale. At 453 codes a radian that is 0.069 degree, and the phase went to 170.312 degrees. The fitted position of a sample also carries the quantization of nine codes, so it moves by a few tenths of an LSB when any code changes, and the 0.5 LSB row has little room for that.
