export DESIGN_NAME = vibsig_ctrl
export DESIGN_NICKNAME = vibsig_ctrl
export PLATFORM = ihp-sg13g2

CTRL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
CTRL_ROOT := $(abspath $(CTRL_FLOW)/../..)

export VERILOG_FILES = $(CTRL_ROOT)/rtl/vibsig_ctrl.sv
export SDC_FILE = $(CTRL_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired, as they are judged
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# small die, with room in the core for the top-metal straps of the kit's grid
export DIE_AREA = 0 0 106 106
export CORE_AREA = 18 18 88 88
export PLACE_DENSITY = 0.6

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES ?= 1
