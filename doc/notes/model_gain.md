# Model gain at the range ends

The model agreed with the transistors within 1 LSB on the old ramp (code centres of 64 to 960),
but the transistors read both ends one code nearer mid-scale than the model at fast_hot, a gain
about 0.2% below the model's. Moved to the code centres of 2 and 1021, the same difference
would reach the limit.

## Cause

The model took its sampling gain from the held level, read 30 ns after the sampling edge with
the top plates still far apart (up to about 0.47 V each side of the common mode). A conversion
does not compare that level. It moves the plates back to balance, and the top plate's
voltage-dependent load gives back part of its charge on the way. The starving gates and the
switch junctions are on that node; which of them gives the most was not split. The sampling bench already reads each frame again 90 ns
after the edge, near balance with four bits on the array, and adds the DAC back in measured MSB
steps. That sampled charge is what the comparisons see, and its gain is lower than the held
level's at every corner.

From `signoff sim signoff/adc.toml sampling --corner C` (inputs -0.9 to 0.9 V):

| corner | gain of the held level | gain of the charge near balance | difference |
|---|---|---|---|
| tt | 0.93660 | 0.93588 | -0.08% |
| slow_cold | 0.93959 | 0.93831 | -0.14% |
| fast_hot | 0.93325 | 0.93257 | -0.07% |

Two other causes were ruled out by block runs at fast_hot. With the outer frames moved to the
code centres of 2 and 1021, the charge near balance stays on its line within 0.025 LSB, so it
does not bend at the ends (gain 0.93253). With every input step moved into the hold, between the
two reads, as the ramp's steps fall in the middle of a conversion, the charge near balance moved
by less than 1 uV, so feedthrough of the input through the off switches does not enter.

## Fix

adc_ramp runs the sampling bench in its own run, with its -0.9 and 0.9 V frames moved to the
code centres of 2 and 1021, and gives the model the gain and offset of the charge near balance
(scripts/sampling.py, balance_fit). The model's codes from the parameters of the earlier
adc_ramp runs at the new points, with the held level and with the charge near balance, against
the transistors:

| corner | transistors | model, held level | model, charge near balance |
|---|---|---|---|
| tt | 5 1017 511 890 133 637 386 512 | 5 1018 511 891 132 637 386 512 | 5 1018 511 890 133 637 386 512 |
| slow_cold | 7 1016 511 889 134 637 386 512 | 6 1017 511 890 133 637 386 512 | 7 1016 511 889 134 637 386 512 |
| fast_hot | 4 1019 511 892 131 637 385 512 | 3 1020 511 892 131 638 385 512 | 3 1019 511 892 131 638 385 512 |

The transistor codes are those of the adc_ramp runs on the new points in the note on the frame
drivers (kit buffers). The model was run again on each run's own parameters (ramp_params.txt),
with the sampling gain and offset taken from the same run's -0.9 to 0.9 V sampling record in the
two ways. At fast_hot the range-end sampling run gives the same codes. The remaining code at fast_hot (3 for 4 at the centre of 2,
638 for 637) is a shift of about half an LSB, within the row's 1 LSB.

The clean-clone CI run at c8851bc, whose adc_ramp runs take the model's gain from the range-end
sampling run, read the same transistor and model codes at all three corners: 7, 8 and 6 of 8
codes equal, model_agreement 1 / 0 / 1 LSB.
