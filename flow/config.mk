# Controller on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trng_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/trng_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/trng_ctrl.sdc

# Slow and fast corners
# The kit has no slow or fast hd Liberty inside the specification's 0 to
# 70 C, so both corners are taken at -40 C. At 1.60 V the cells are slower
# cold than hot (dfxtp_1 CLK to Q 0.611 ns at -40 C against 0.566 ns at
# 100 C, smallest slew and load). No hd Liberty goes above 1.95 V, which is
# 0.03 V short of the specification's 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.7

export OR_SEED = 1
