# Column slice design configuration for OpenROAD-flow-scripts

export DESIGN_NAME = column_slice
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(HVCOL_ROOT)/build/platform

# Take the hand-written netlist as it is, with no synthesis.
export SYNTH_NETLIST_FILES = $(HVCOL_ROOT)/block/column_slice.v
export SDC_FILE = $(HVCOL_ROOT)/block/constraint.sdc

# Five rows of 200 sites, wide enough for HVCOLDRV_X8's 151. The core's corner lies on the
# site and row grid, which are also the 0.48 um and 0.42 um track grids.
export DIE_AREA = 0 0 105.60 67.62
export CORE_AREA = 4.80 9.66 100.80 57.96

# Keep every instance as written. dont_touch goes on in the hook that runs after the
# netlist loads and before the floorplan step's own tie and timing repairs.
export PRE_FLOORPLAN_TCL = $(HVCOL_ROOT)/block/dont_touch.tcl
export PRE_RESIZE_TCL = $(HVCOL_ROOT)/block/skip_repair.tcl
export PRE_CTS_TCL = $(HVCOL_ROOT)/block/skip_cts.tcl
export POST_FINAL_REPORT_TCL = $(HVCOL_ROOT)/block/corner_paths.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
# Take the floorplan step's remove_buffers branch instead of its repair_timing, which
# stops on a library with no buffer; dont_touch leaves remove_buffers nothing to do.
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export SKIP_LAST_GASP = 1

# Fixed seed; cores from the machine
export OR_SEED = 42
export NUM_CORES ?= $(shell nproc)
