# satedge: 10-bit 1 MS/s SAR ADC with an edge-pursuit comparator

A fully differential 10-bit, 1 MS/s SAR ADC hard block on IHP SG13G2 sg13_lv devices. Two bootstrapped switches sample the input on two binary cap_cmim arrays, an edge-pursuit comparator resolves one bit per slot, and SystemVerilog logic sequences the frame and bounds each decision with a lap limit of 24.

```
 vinp -[bootstrap_switch]- top_p -[cdac + drivers]-+
 vinn -[bootstrap_switch]- top_n -[cdac + drivers]-+-> epc_ring -> epc_sampler -> phase, level, lap
 clk, rst_n -> adc_logic (sar_ctrl + lap_limit) -> track, arm, start, ctl_p, ctl_n, data[9:0], valid
```

## Results

No figure has been signed off yet. The converter is not yet assembled on transistors: the comparator ring and sampler netlists are still being written, so adc_power and adc_ramp have not run. Every row of the specification stands in signoff/pending with its reason. The last run of `signoff run signoff/adc.toml` ended SIGNOFF OPEN.

| row | figure | source | status |
|---|---|---|---|
| every row | none yet | none | pending |

## Use

```
python3 -m pip install -r requirements.txt
make test                          # RTL build and pytest
signoff run signoff/adc.toml       # sign-off of the converter
```

`signoff` is a tool this project needs. Only SIGNOFF PASS, its last line, is signed off. CI runs `.ci/run`.

## Bench run times at tt

Not measured yet; no bench has run through sign-off.
