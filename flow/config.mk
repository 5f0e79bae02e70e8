export DESIGN_NAME     = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM        = ihp-sg13g2

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES      = $(FLOW_DESIGN_DIR)/../rtl/trim_search.sv
export SDC_FILE           = $(FLOW_DESIGN_DIR)/trim_search.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired in one session
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6

# the liberty fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export USE_FILL = 1
export OR_SEED  = 1
