#-----------------------------------------------------------------------
# config.mk  ORFS settings of the Nesqo control logic
#-----------------------------------------------------------------------
export DESIGN_NAME = nesqo_ctrl
export PLATFORM    = sky130hd

CTRL_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(CTRL_DIR)/../rtl/nesqo_ctrl.sv
export SDC_FILE           = $(CTRL_DIR)/constraint.sdc

# Yosys's own SystemVerilog reader: slang refuses the start-up count's two
# asynchronous clears ("multiple asynchronous loads unsupported").

# slow and fast timing
# The kit has no Liberty at 1.71 V and 85 C or at 1.89 V and -20 C, so
# the nearest views outside the IP's range are taken.
LIBERTY_DIR           = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.40

# repair
export HOLD_SLACK_MARGIN = 0.1

# detailed routing holds the flow's only seed
export OR_SEED = 1
