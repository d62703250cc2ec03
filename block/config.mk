export DESIGN_NAME = brenka_block
export DESIGN_NICKNAME = brenka_block
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(BRENKA)/build/platform

export VERILOG_FILES = $(BRENKA)/block/brenka_block.v
export SDC_FILE = $(BRENKA)/block/constraint.sdc
export PRE_FLOORPLAN_TCL = $(BRENKA)/block/keep.tcl

# Core origin on the 0.48 um by 0.42 um grid, so cell pins keep their Metal2 points in every flip
export DIE_AREA = 0 0 81.6 80.64
export CORE_AREA = 4.8 4.2 76.8 76.44

export OR_SEED = 1
export USE_FILL = 0
export SKIP_INCREMENTAL_REPAIR = 1
