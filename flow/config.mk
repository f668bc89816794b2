# tx_core on asap7
export PLATFORM     = asap7
export DESIGN_NAME  = tx_core
export DESIGN_NICKNAME = tx_core

export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# Sources: tx_core and its modules, never the tx_cosim wrapper
export VERILOG_FILES = $(addprefix $(RTL_DIR)/, sync.sv prbs.sv ser16to8.sv regs.sv seq.sv \
                         align_loop.sv dcc_cal.sv smp_pack.sv tx_core.sv)
export SYNTH_HDL_FRONTEND = slang
# Leave adders to ABC: the platform's full-adder map builds ripple chains, and a 16-bit count
# through them took about 1 ns at the slow corner.
export ADDER_MAP_FILE =
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Low-threshold cells, synthesised at the slow corner
export ASAP7_USE_VT = LVT
export CORNER = WC

# Repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN ?= 10
export SETUP_SLACK_MARGIN ?= 20
export SKIP_LAST_GASP = 0

# Floorplan
export CORE_UTILIZATION ?= 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY ?= 0.60

# Clock tree with the strongest buffers, for a short insertion delay on ck0's 500 registers.
# The timing repair after the tree runs in post_cts.tcl, once d[7:4]'s registers are on the
# tree's root and ck180's tree is delayed.
export CTS_BUF_LIST = BUFx24_ASAP7_75t_L BUFx16f_ASAP7_75t_L
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# End detailed routing after a fixed number of passes, so that a layout that cannot route
# stops with its violations counted
export DETAILED_ROUTE_END_ITERATION = 12
export GLOBAL_ROUTE_ARGS = -congestion_iterations 30 -congestion_report_iter_step 5 -allow_congestion

# Buffer the inputs only: the registers drive d, the code bus and the word domain's outputs
# directly, which keeps their clock-to-output short.
export BUFFER_PORTS_ARGS = -inputs
