# ==============================================================================
# config.mk   OpenROAD flow settings for the sequencer
# ==============================================================================

TEXSAR_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
TEXSAR_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME        = texsar_sequencer
export DESIGN_NICKNAME    = texsar_sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(TEXSAR_FLOW)/../rtl/texsar_sequencer.sv
export SDC_FILE           = $(TEXSAR_FLOW)/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The flow repairs against both ends at once, so setup is met at the slow
# library and hold at the fast one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(TEXSAR_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(TEXSAR_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# ports
# The flops drive the ports directly, because a port buffer costs 0.3 ns of
# the 1.0 ns control budget at ss_n40C_1v60.
export DONT_BUFFER_PORTS = 1

# repair
# Hold is repaired with 0.1 ns to spare, which covers the difference between
# the flow's two-corner session and the bench's one corner at a time.
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TEXSAR_FLOW)/post_cts.tcl
export TEXSAR_SDC             = $(SDC_FILE)

# reproducible runs
export OR_SEED   = 1
export NUM_CORES ?= 2
