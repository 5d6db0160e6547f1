FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/../..)

# DESIGN
export DESIGN_NAME = decimator
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/decimator.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The clock period is 3.9 us, so synthesis maps for area.
export ABC_AREA = 1

# CORNERS
# Every step times the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries
# together.
export CORNERS = slow fast
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100

# CLOCK TREE
# Without a buffer distance the first three levels of the H-tree go unbuffered and the root
# buffer drives 16 buffers, over the library's fanout limit of 8.
export CTS_BUF_DISTANCE = 40

# ROUTING
# Pin access is slow on this platform (7 to 9 CPU minutes for this block) because its track
# pitches do not divide the site width and row height, which leaves half the instances unique.
# Global routing computes it and keeps it current through its repairs, so detailed routing
# reuses it.
export DETAILED_ROUTE_ARGS = -no_pin_access -drc_report_iter_step 5 -verbose 1

# The machine is shared with other runs.
export NUM_CORES = 1
