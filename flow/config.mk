# byte_logic on sky130hd through the stock flow
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = byte_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/byte_logic.sdc

# A sparse core places and routes in fewer passes and leaves room for more logic
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45

# slow and fast corners repaired together
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Adders left to ABC: the kit's full- and half-adder cells chain into paths that miss the word clock at the slow
# corner.
export ADDER_MAP_FILE :=

# Detailed routing takes the pin access that global routing computed and kept through its repairs, because
# computing it again took 4 minutes. The stock arguments are repeated, since this list replaces them.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
