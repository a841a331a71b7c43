# Tone at slow_cold through the compensation group

At slow_cold (1.08 V) a transmission gate in the compensation group's input would conduct
poorly between about 0.42 and 0.60 V, and botc would lag a tone near each zero crossing
(design review R24). The group's input switch is a bootstrap_switch, as the sampling switches
are, and a whole-converter tone at slow_cold checks it.

`signoff sim signoff/adc.toml adc_power --corner slow_cold`, on the working tree that was then committed as 787421a, converted the
power bench's -1 dBFS tone at 444.4 kHz, nine kept conversions after the dropped one:

| sampled input (V) | code |
|---|---|
| +0.00848 | 510 |
| +0.29682 | 667 |
| -0.56633 | 220 |
| +0.76753 | 903 |
| -0.87615 | 66 |
| +0.87909 | 956 |
| -0.77600 | 121 |
| +0.57932 | 801 |
| -0.31276 | 358 |

The sine fit gives SINAD 66.1 dB and every code within 0 LSB of the fitted sine's ideal
quantizer, so no lag near the zero crossings shows. Power at slow_cold was 21.26 uW (vdd 17.72,
vref 3.54) at 107.3 laps a conversion. The mid-scale sample reads 1.41 LSB from mid-scale
because the tone's phase is set for the tracking lag at tt. That row is held at typical and is
not judged here. The run is outside CI, because the power bench's rows are held at typical.
