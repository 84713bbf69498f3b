export DESIGN_NAME = yerlatch_ctrl
export DESIGN_NICKNAME = yerlatch_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(DESIGN_CONFIG))
export VERILOG_FILES = $(FLOW_DIR)../../rtl/yerlatch_ctrl.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc

export CORE_UTILIZATION = 35

# slow and fast corners, repaired and reported together
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# two threads, the share of the machine that the flow may take
export NUM_CORES = 2
