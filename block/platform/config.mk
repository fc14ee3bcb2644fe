# hive-columns platform for OpenROAD-flow-scripts

# The flow reads this platform from build/platform/, where `make block` links it beside
# the kit's technology files. HVCOL_ROOT and KIT_PLATFORM come from block/Makefile.
export PROCESS = ihp-sg13g2

# Technology from the kit, cells from us
export TECH_LEF = $(KIT_PLATFORM)/lef/sg13g2_tech.lef
export SC_LEF = $(HVCOL_ROOT)/lef/hvcol_site.lef
export ADDITIONAL_LEFS = $(sort $(wildcard $(HVCOL_ROOT)/lef/HV*.lef))
export GDS_FILES = $(sort $(wildcard $(HVCOL_ROOT)/build/gds/HV*.gds))

# Liberty at both library corners; the flow times at both.
export CORNERS = tt ss
export TT_LIB_FILES = $(HVCOL_ROOT)/lib/hvcol_tt_3p30V_25C.lib
export SS_LIB_FILES = $(HVCOL_ROOT)/lib/hvcol_ss_3p00V_125C.lib
export LIB_FILES = $(TT_LIB_FILES)

# Rows, tracks, taps and supplies
export PLACE_SITE = HVColSite
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export FILL_CELLS = HVFILL_X4 HVFILL_X2 HVFILL_X1

# Ties; no cell is held back from the resizer, which dont_touch keeps idle.
export DONT_USE_CELLS =
export TIEHI_CELL_AND_PORT = HVTIE_X1 HI
export TIELO_CELL_AND_PORT = HVTIE_X1 LO

# Pins and routing
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export FASTROUTE_TCL = $(KIT_PLATFORM)/fastroute.tcl

# Layout views and extraction from the kit
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES = $(KIT_PLATFORM)/rcx_patterns.rules
export PWR_NETS_VOLTAGES = VDD 3.3
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1

# Default density of the placer
export PLACE_DENSITY ?= 0.60
