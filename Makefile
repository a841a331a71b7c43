PYTHON ?= python3
BUILD := build

.PHONY: all rtl test signoff clean

all: rtl

rtl: $(BUILD)/lap_limit.vvp $(BUILD)/adc_logic.vvp

$(BUILD)/lap_limit.vvp: rtl/lap_limit.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

$(BUILD)/adc_logic.vvp: rtl/lap_limit.sv rtl/sar_ctrl.sv rtl/adc_logic.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -s adc_logic -o $@ $^

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/adc.toml

clean:
	rm -rf $(BUILD)
