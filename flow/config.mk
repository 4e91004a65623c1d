# dll_ctrl through the stock asap7 flow of OpenROAD-flow-scripts
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM    = asap7
export DESIGN_NAME = dll_ctrl

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/dll_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/dll_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's default corner is the fast one, so synthesis is pointed at the slow
# libraries, and the later steps time and repair both corners.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# ps, as the platform's libraries
export HOLD_SLACK_MARGIN = 20

# The refresh outputs drive pulse_gen's gates beside the block, and an output buffer would
# spend about 25 ps of their 250 ps at ss, so only the inputs are buffered.
export BUFFER_PORTS_ARGS = -inputs

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
