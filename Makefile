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

layout: $(BUILD)/gds/epc_ring.gds

# The ring is always redrawn, because a fault patch may leave the script older than the GDS.
.PHONY: layout $(BUILD)/gds/epc_ring.gds
$(BUILD)/gds/epc_ring.gds: layout/epc_ring.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(or $(PYTHON_EXE),python3) layout/epc_ring.py $@

signoff: rtl
	signoff run signoff/adc.toml

clean:
	rm -rf $(BUILD)

# Datasheet plots from the run folders of the last `signoff run signoff/adc.toml`
RUNS ?= $(BUILD)/signoff/adc/spec

.PHONY: datasheet
datasheet:
	$(PYTHON) scripts/datasheet_plots.py --runs $(RUNS)

# Shortest bench of each block at the crossings, outside CI (BLOCKS=ring for one block)
BLOCKS ?= switch array ring
JOBS ?= 1

.PHONY: crossings
crossings:
	$(PYTHON) scripts/crossings.py --blocks "$(BLOCKS)" --jobs $(JOBS)
