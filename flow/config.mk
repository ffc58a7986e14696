# snotrack_seq in the stock OpenROAD flow

export DESIGN_NAME = snotrack_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SNOTRACK_ROOT)/rtl/snotrack_seq.sv
export SDC_FILE = $(SNOTRACK_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and report both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Size the floorplan. The core must be over 54 um wide to take the TopMetal
# straps of the platform grid.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.5

# Keep clock-tree leaves within the Liberty fanout limit of 8, which binds
# the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Lay the routing tracks on the cells' grid. The platform's tracks miss it.
export MAKE_TRACKS = $(SNOTRACK_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SNOTRACK_ROOT)/flow/fastroute.tcl

# Fill the rows before detailed routing, without decap cells. The flow's
# own fill step comes after routing and would add decaps.
export FILL_CELLS =
export PRE_DETAIL_ROUTE_TCL = $(SNOTRACK_ROOT)/flow/fill.tcl

# write the worst slack of each corner beside the final report
export POST_FINAL_REPORT_TCL = $(SNOTRACK_ROOT)/flow/corner_slack.tcl
