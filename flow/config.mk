FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = band_search
export DESIGN_NICKNAME = band_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/band_search.sv $(FLOW_DIR)/../rtl/clock_gate.sv
export SDC_FILE = $(FLOW_DIR)/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit has no 105 C library: ss at 1.60 V and 100 C stands for the slow end
# of 1.62 to 1.98 V and -40 to 105 C, ff at 1.95 V and -40 C for the fast end.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The power-down current of the logic is read at the typical and fast-hot
# libraries, each at its own supply.
export POWER_TYPICAL_LIB = $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
export POWER_TYPICAL_VOLTS = 1.80
export POWER_FAST_HOT_LIB = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export POWER_FAST_HOT_VOLTS = 1.95
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# SYNTHESIS
# ABC maps the counter's adders for the clk_div period. The half-adder cells of
# the stock adder map left a ripple carry that missed 362 MHz at the slow corner.
export ABC_CLOCK_PERIOD_IN_PS = 2762
export ADDER_MAP_FILE :=

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
