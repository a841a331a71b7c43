# Converter decks at reltol 1e-3

The converter decks (adc_power, adc_ramp, adc_ends) set `option method=gear reltol=1e-3` in
their .control, because a conversion at 1e-4 costs about twice as long.

The comparison was run on the converter of commit 689f43a (the converter of the final sign-off
runs) with adc_ends at tt, once as committed and once from a scratch copy of the deck with
reltol 1e-4, each through `signoff sim` in a scratch configuration that held only these benches,
side by side on a loaded machine:

| reltol | codes (+0.5 LSB, -0.5 LSB, centre of 2, centre of 1021) | run time |
|---|---|---|
| 1e-4 | 512 511 5 1018 | 1999 s |
| 1e-3 | 512 511 5 1018 | 978 s |

The codes are the same. Only tt and these four conversions were compared.
