# ==============================================================================
# config.mk  stock ORFS settings for the phase logic
# ==============================================================================

LOGIC_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# ------------------------------------------------------------------ design
export DESIGN_NAME        = phase_logic
export DESIGN_NICKNAME    = phase_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(LOGIC_FLOW)/../rtl/phase_logic.sv
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the SDC is passed again
# under a name of its own.
export SDC_FILE  = $(LOGIC_FLOW)/phase_logic.sdc
export PHASE_SDC = $(LOGIC_FLOW)/phase_logic.sdc

# ------------------------------------------------------------------ floorplan
# The stock power grid stops with PDN-0185 on a core narrower than about 55 um.
export DIE_AREA   = 0 0 120 120
export CORE_AREA  = 17.5 17.5 102.5 102.5
export MAKE_TRACKS   = $(LOGIC_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW)/fastroute.tcl

# ------------------------------------------------------------------ timing
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------ clock tree
# The decode gates on the taps count as sinks with insertion delay, for which
# the tree builder would grow a second tree beside the registers' one. One
# tree per tap without dummy loads keeps the view short. The Liberty fanout
# limit of 8 also binds the tree.
export CTS_ARGS = -no_insertion_delay -dont_use_dummy_load -sink_clustering_enable \
                  -repair_clock_nets -distance_between_buffers 100 -sink_clustering_size 8
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOGIC_FLOW)/post_cts.tcl

# ------------------------------------------------------------------ fill
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(LOGIC_FLOW)/pre_drt.tcl
export USE_FILL             = 1
