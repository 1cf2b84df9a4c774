# Stock ORFS flow on rx_logic, asap7
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM           = asap7
export DESIGN_NAME        = rx_logic
export DESIGN_NICKNAME    = rusona

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesis maps at the slow corner, and every repair after it sees both
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# The kit's adder map builds every sum from HAxp5 and FAx1, which have no larger sizes, and
# the PRBS checker's error count then missed by 190 to 335 ps at the slow corner. Gates
# from ABC meet it with about 1 ns to spare at synthesis.
export ADDER_MAP_FILE     =

export HOLD_SLACK_MARGIN  = 20

export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.45

# Outputs stay unbuffered: a port buffer on the word_clk net makes CTS skip the word
# clock's tree (CTS-0105), and its 740 flops then hang on placement buffers.
export BUFFER_PORTS_ARGS  = -inputs

export NUM_CORES          = 1

# Pin access runs in detailed routing only, and the stage reports are left out because
# run.sh measures the slack and size on the routed design.
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/global_route_pre.tcl
export SKIP_REPORT_METRICS  = 1
