# Brenka in place of sg13g2_stdcell on a copy of the ihp-sg13g2 platform; BRENKA is the project's root.
export PROCESS = ihp-sg13g2

# LIBRARY
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(BRENKA)/lef/brenka_site.lef
export ADDITIONAL_LEFS = $(sort $(filter-out %/brenka_site.lef,$(wildcard $(BRENKA)/build/lef/brenka_*.lef)))
export LIB_FILES = $(BRENKA)/build/lib/brenka_tt_1p20V_25C.lib
export GDS_FILES = $(wildcard $(BRENKA)/build/gds/brenka_*.gds)
export FILL_CELLS = brenka_fill_1 brenka_fill_2 brenka_fill_4
export TIEHI_CELL_AND_PORT = brenka_tiehi L_HI
export TIELO_CELL_AND_PORT = brenka_tielo L_LO
export MIN_BUF_CELL_AND_PORTS = brenka_buf_1 A X
export CTS_BUF_LIST = brenka_buf_2 brenka_buf_1
export ABC_DRIVER_CELL = brenka_buf_2
export ABC_LOAD_IN_FF = 3.0
export DONT_USE_CELLS =
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v
export CLKGATE_MAP_FILE = $(PLATFORM_DIR)/cells_clkgate.v
export MATCH_CELL_FOOTPRINT = 1

# FLOORPLAN
export PLACE_SITE = CoreSite
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export MAKE_TRACKS = $(BRENKA)/block/make_tracks.tcl
export PDN_TCL = $(BRENKA)/block/pdn.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl

# PLACE AND ROUTE
export PLACE_DENSITY ?= 0.6
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
export KLAYOUT_DRC_FILE = $(PLATFORM_DIR)/drc/sg13g2_minimal.lydrc
export CDL_FILE = $(wildcard $(BRENKA)/schematics/brenka_*.cdl)
