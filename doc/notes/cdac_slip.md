# CDAC slip: what dnl and the model see

The planted circuit fault (tests/faults/cdac_slip.patch) wires the last unit of bot0, the ref
half of the MSB, to vss. Both arrays are instances of the one cdac subcircuit, so each side's
MSB step is one unit short. The fault is aimed at dnl, because the model reads the same faulty
weights as the transistors, so model_agreement cannot see it.

Runs on a copy of the project at commit 05ef854 plus the model work, with the patch applied,
at slow_cold:

- `signoff sim signoff/adc.toml cdac_weights --corner slow_cold` (30 samples): dnl 0.877 to
  1.338 LSB against the 0.8 LSB limit, every sample outside. Without the patch the same bench
  reads 0.049 to 0.336 LSB.
- `signoff sim signoff/adc.toml model --corner slow_cold` (10 samples): SNDR 55.33 to 56.80 dB
  and SFDR 60.15 to 62.71 dB. Without the patch the same run gives SNDR 60.38 to 60.81 dB and
  SFDR 75.07 to 83.13 dB.

The fault costs about 4.5 dB of SNDR and leaves it above the 54 dB limit, while the mid-scale
carry and its harmonics take SFDR 13 to 20 dB down, below the 68 dB stretch row. A slip in one
side only would move the model figures about half as far. In CI the fault entry reruns the dnl
row at three corners, where it must fail.
