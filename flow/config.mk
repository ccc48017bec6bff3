# mapli_logic on ORFS, platform ihp-sg13g2
MAPLI_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
MAPLI_FLOW := $(MAPLI_ROOT)/flow
KIT_LIB    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = mapli_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(MAPLI_ROOT)/rtl/mapli_decoder.sv $(MAPLI_ROOT)/rtl/mapli_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(MAPLI_FLOW)/mapli_logic.sdc

# Timed and repaired at both ends of the supply and temperature range; the kit's Liberty
# (revision 0.1.4), not the platform's older copies. Synthesis maps with the typical library.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Eight registers and a 4-to-16 decoder, about 1,250 um2 after synthesis: a small core.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# The Liberty fanout limit of 8 binds the clock tree: leaves of 8 at most, root buffered.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1-5) and a 0.3 layer adjustment.
export MAKE_TRACKS   = $(MAPLI_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(MAPLI_FLOW)/fastroute.tcl

# Fill without decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Two threads at most: the flow runs beside the analog benches.
export NUM_CORES = 2

# Worst setup and hold slack of each corner, written beside the final report.
export POST_FINAL_REPORT_TCL = $(MAPLI_FLOW)/corner_slack.tcl
