export DESIGN_NAME = island_a
export DESIGN_NICKNAME = island_a
export PLATFORM = tulsync
export BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PLATFORM_DIR = $(abspath $(BLOCK_HOME)/../flow/tulsync)

export VERILOG_FILES = $(BLOCK_HOME)/island_a.v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc
export IO_CONSTRAINTS = $(BLOCK_HOME)/io.tcl

# six rows, one for each shifter, 168 sites wide, the core a whole number of sites and tracks from the origin
export DIE_AREA = 0 0 90.24 40.32
export CORE_AREA = 4.80 5.04 85.44 35.28

# 1.2 V nets: no port buffers, no timing-driven placement, no repair after placement or clock tree synthesis,
# and the nets and shifters dont_touch before the floorplan (design review, R6)
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_FLOORPLAN_TCL = $(BLOCK_HOME)/dont_touch.tcl
