# Range ends read at the rails

The first converter had no full-scale compensation. Its span was short of +-1.00 V because the
top-plate parasitic while tracking (switch junctions, the depleted starving gates, wire) stores
signal charge that the DAC cannot remove.

`signoff sim signoff/adc.toml adc_ends --corner tt` on that converter (commit 1461d14) read:

| input | code | ideal |
|---|---|---|
| +0.5 LSB | 512 | 512 |
| -0.5 LSB | 511 | 511 |
| code centre of 2 (-0.99512 V) | 0 | 2 |
| code centre of 1021 (+0.99512 V) | 1023 | 1021 |

Both end inputs read at the rails (end_codes_at_rail = 2). The fix is the compensation group on
botc, whose bottom plates follow their own input while tracking, so it stores no signal charge
and the span widens by its share of the array.
