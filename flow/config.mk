export DESIGN_NAME = adc_logic
export PLATFORM = ihp-sg13g2

LOGIC_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_RTL_DIR := $(abspath $(LOGIC_FLOW_DIR)/../rtl)
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
ifeq ($(PDK_ROOT),)
  $(error PDK_ROOT is unset, and the corners' Liberty is read from the kit)
endif

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LOGIC_RTL_DIR)/adc_logic.sv \
                       $(LOGIC_RTL_DIR)/sar_ctrl.sv \
                       $(LOGIC_RTL_DIR)/lap_limit.sv
export SDC_FILE = $(LOGIC_FLOW_DIR)/adc_logic.sdc

# The SDC's OpenSTA variables are lost when a step writes its SDC, so every step sets them again.
export PLATFORM_TCL = $(LOGIC_FLOW_DIR)/sta_variables.tcl

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(LOGIC_FLOW_DIR)/tracks.tcl

# CLOCK TREE AND REPAIR
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# ROUTING
export FASTROUTE_TCL = $(LOGIC_FLOW_DIR)/fastroute.tcl

# The fill comes after detailed routing, and decap cells are clean only when placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
