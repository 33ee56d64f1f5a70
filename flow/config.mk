# Correlator flow settings

export DESIGN_NAME = correlator
export DESIGN_NICKNAME = correlator
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(DESIGN_CONFIG))

export VERILOG_FILES = $(FLOW_DIR)../rtl/correlator.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# Repair both corners
# The stock flow repairs only the typical library, so the slow and fast views are given
# here. The supply is 1.7 to 1.9 V over 0 to 70 C, which these libraries bound.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
