export DESIGN_NAME = bk_seq
export PLATFORM = ihp-sg13g2

here := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# design
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(here)/../rtl/bk_seq.sv
export SDC_FILE = $(here)/constraint.sdc

# the flow drops SDC_FILE before clock tree synthesis, so post_cts.tcl finds the SDC here
export SEQUENCER_SDC = $(here)/constraint.sdc

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# more threads stall placement on a shared machine
export NUM_CORES = 4

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the platform's tracks miss the cell grid, which slows routing threefold
export MAKE_TRACKS = $(here)/tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

# clock tree
# CTS_ARGS replaces the flow's whole list. Liberty's fanout limit of 8 binds the tree, and the
# clock's non-default rule left a Metal3 violation, so no rule is applied.
export CTS_ARGS = -sink_clustering_enable -sink_clustering_size 8 \
	-distance_between_buffers 100 -apply_ndr none -repair_clock_nets

# timing is repaired in post_cts.tcl, after the SDC is read with the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(here)/post_cts.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
