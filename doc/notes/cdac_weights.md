# CDAC weights bench refused by sign-off

The cdac_weights bench steps each bottom-plate group of both arrays from 0 to vref and reads the
top plate, and scripts/cdac_dnl.py turns the weights into DNL at the major carries. The locked dnl
row sets vdd at its corners, and sign-off refuses a deck that never uses {vdd} unless the row's
reason says the circuit has no such supply. The array has none, and the locked row carries no
reason, so `signoff run signoff/adc.toml` reports the row as an error and it stays on the
pending list until the lock says so. Driving the plates through the real drivers would give the
deck a supply, but the 128-unit groups then need about 30 ns each to settle to a small fraction
of an LSB, which would make the 90 runs of the row about fifteen times longer.

The figure was taken from a scratch configuration outside the project that held this bench alone
with the same corners, a row of 30 samples and a reason for the missing supply
(`signoff sim CONFIG cdac_weights -j 6`, then with `--corner slow_cold,fast_hot`), on the array
with the 13-unit compensation group:

| corner | dnl_max_lsb, worst of 30 samples | target | limit |
|---|---|---|---|
| tt | 0.320 | 0.4 | 0.8 |
| slow_cold | 0.319 | 0.4 | 0.8 |
| fast_hot | 0.319 | 0.4 | 0.8 |
