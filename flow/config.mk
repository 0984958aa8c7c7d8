export DESIGN_NAME     = pumla_seq
export DESIGN_NICKNAME = pumla_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pumla_seq.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/pumla_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's power ring needs a core of 100 um or more.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.5

# Repair at both corners, with some hold margin and the Liberty fanout limit in the tree
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export USE_FILL = 1
export OR_SEED = 1
