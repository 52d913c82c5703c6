# ----------------------------------------------------------------------------
# config.mk    ORFS design of the uvring test block
# ----------------------------------------------------------------------------

BLOCK_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(BLOCK_FOLDER)/..)

export DESIGN_NAME         = uvring_block
export PLATFORM            = uvring
export PLATFORM_DIR        = $(PROJECT_ROOT)/platform/uvring
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/tests/cases/block.v
export SDC_FILE            = $(BLOCK_FOLDER)/block.sdc

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The core starts on a whole number of sites and of rows, so that every
# pin wire lies on a Metal2 track and every rail on a Metal1 track.
export DIE_AREA       = 0 0 120.00 87.36
export CORE_AREA      = 4.80 5.46 115.20 81.90
export PLACE_DENSITY  = 0.55
export IO_CONSTRAINTS = $(BLOCK_FOLDER)/pins.tcl

# ----------------------------------------------------------------------------
# Steps' hooks
# ----------------------------------------------------------------------------

export PRE_FLOORPLAN_TCL = $(BLOCK_FOLDER)/dont_touch.tcl
export PRE_TAPCELL_TCL   = $(BLOCK_FOLDER)/registers.tcl
export PRE_CTS_TCL       = $(BLOCK_FOLDER)/clock_tree.tcl

# ----------------------------------------------------------------------------
# Clock tree synthesis
# ----------------------------------------------------------------------------

# The flow's arguments and two more. Without insertion delays the builder
# runs no latency balancing, which would rewrite the dont_touch nets above
# the leaves, and it adds no dummy load, a buffer that drives nothing.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list {$(CTS_BUF_LIST)} \
                  -no_insertion_delay -dont_use_dummy_load
