# Cultrim controller flow settings

export DESIGN_NAME = cultrim_ctl
export DESIGN_NICKNAME = cultrim_ctl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CTL_ROOT)/rtl/cultrim_ctl.sv
export SDC_FILE = $(CTL_ROOT)/flow/cultrim_ctl.sdc
export SYNTH_HIERARCHICAL = 0

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# Keep each clock-tree cluster within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' own grid
export MAKE_TRACKS = $(CTL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(CTL_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fill metal to the density rules of the kit's deck
export USE_FILL = 1
