# The platform lies two folders below the project's root, whose committed views it serves.
export TULSYNC_ROOT ?= $(abspath $(PLATFORM_DIR)/../..)
export PROCESS = ihp-sg13g2

# The kit's technology LEF, not the flow's ihp-sg13g2 copy: that copy has a TopMetal1 pitch of 2.28 um in place
# of 3.28 um, no TopMetal1 spacing table and other via enclosures, while sign-off runs the kit's own rules.
export TECH_LEF ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

# SC_LEF takes one file, so it holds the site and the cells follow in ADDITIONAL_LEFS.
export SC_LEF ?= $(TULSYNC_ROOT)/lef/tulsync_site.lef
export ADDITIONAL_LEFS += $(TULSYNC_ROOT)/lef/tulsync.lef
export GDS_FILES ?= $(foreach cell,INVHV_X1 BUFHV_X2 TAPHV FILLHV_1 LSCONV_X1 LSLC_X1,$(TULSYNC_ROOT)/build/gds/$(cell).gds)

# A design that sets its own Liberty before including the platform keeps it, which ?= alone allows.
export TYP_LIB_FILES ?= $(TULSYNC_ROOT)/lib/tulsync_typ_1p20V_3p30V_25C.lib
export SLOW_LIB_FILES ?= $(TULSYNC_ROOT)/lib/tulsync_slow_1p08V_3p00V_125C.lib
export LIB_FILES ?= $(TYP_LIB_FILES)

# The shifters are instantiated by name, and taps and fillers are placed by the flow, so none is for the mapper.
export DONT_USE_CELLS += LSLC_X1 LSCONV_X1 TAPHV FILLHV_1
export FILL_CELLS ?= FILLHV_1
export TAPCELL_NAME = TAPHV
export TAP_PITCH_SITES ?= 80

# TIEHV comes with stage B. Until then a constant in a design fails at linking rather than taking a core cell.
export TIEHI_CELL_AND_PORT = TIEHV HI
export TIELO_CELL_AND_PORT = TIEHV LO
export SKIP_REPAIR_TIE_FANOUT ?= 1
export MIN_BUF_CELL_AND_PORTS = BUFHV_X2 A X
export ABC_DRIVER_CELL = BUFHV_X2
export ABC_LOAD_IN_FF = 5.0

# floorplan
export PLACE_SITE = HVSite
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export PLACE_DENSITY ?= 0.6

# routing
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5

# GDS, with the flow's KLayout technology of the kit. The flow looks for a layer map only in its own platform
# folders, so the map is given by its absolute path.
export KLAYOUT_TECH_FILE ?= $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyt
export GDS_LAYER_MAP ?= $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.map
export FILL_CONFIG ?= $(FLOW_HOME)/platforms/ihp-sg13g2/fill.json
export RCX_RULES ?= $(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules

# The flow's IR drop step needs a layer and the supplies whatever the design.
export IR_DROP_LAYER ?= Metal1
export PWR_NETS_VOLTAGES ?= VDDH 3.3
export GND_NETS_VOLTAGES ?= VSS 0.0

# level shifters, locked in one column at the core's left edge after the floorplan (shifters.tcl)
export LEVEL_SHIFTER_CELLS ?= LSLC_X1 LSCONV_X1
export SHIFTER_COLUMN_SITE ?= 1
export POST_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/shifters.tcl
export POST_PDN_TCL ?= $(PLATFORM_DIR)/post_pdn.tcl

# power grid
export PDN_STRAP_PITCH ?= 20.16
export PDN_STRAP_OFFSET ?= 10.08
