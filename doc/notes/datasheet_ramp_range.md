# Datasheet ramp lost code 1 to the comparator's offset

## Failure

`make datasheet RUNS=...` on the run folders of the clean-clone CI run at commit ccc0c5b printed a model DNL of 1.000 LSB and an INL of 0.562 LSB at tt, sample 1, against 0.19 and 0.32 LSB from the run at commit c8851bc. The DNL plot showed code 1 with no hits (DNL -1), and the INL a straight slope of about 0.5 LSB over the range.

## Cause

The plot's ramp ran over exactly -1 V to +1 V, 16 steps a code. The trip point of that sample's comparator, from the model's block runs, is -5.24 mV (2.7 LSB), which moves every code transition down by 2.7 LSB, so codes 0 and 1 lay wholly below -1 V and the ramp never reached code 1. code_density counts codes 1 to 1022, took code 1 as a missing code, and drew the INL's endpoint line from it. The converter has no missing code: the earlier ring's sample 1 sat closer to zero, which hid the flaw. The rows of the specification do not read this ramp.

## Fix

The ramp now runs 16 codes past each end of the range (scripts/datasheet_plots.py, every_code_inputs), so an offset or a span above 1.00 V moves its excess into codes 0 and 1023. tests/test_datasheet_plots.py checks the ramp's reach and that a 2.7 LSB offset leaves codes 1 to 1022 whole. On the same run folders the model reads a DNL of 0.188 LSB and an INL of 0.185 LSB.
