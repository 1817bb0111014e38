# ============================================================================
# config.mk  Sequencer through the stock flow on ihp-sg13g2
# ============================================================================
export DESIGN_NAME       = nyalux_seq
export PLATFORM          = ihp-sg13g2

export VERILOG_FILES     = $(abspath $(DESIGN_DIR)/../../rtl/nyalux_seq.sv)
export SDC_FILE          = $(abspath $(DESIGN_DIR)/constraint.sdc)

# The RTL is SystemVerilog (typed functions, size casts)
export SYNTH_HDL_FRONTEND = slang

# Corners
# The platform has sg13g2_stdcell Liberty at slow 1.08 V 125 C, typical 1.20 V 25 C
# and fast 1.32 V -40 C. The logic runs from 1.08 to 1.32 V over -20 to 70 C, so slow
# and fast take both supply ends and lie 55 C above and 20 C below the temperature
# range. No view is cold and slow, so a temperature inversion at 1.08 V is not covered.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# About 170 cells in 2300 um2, but the platform's power ring on TopMetal1 and
# TopMetal2 needs a core of 100 um or more, 20 um inside the die. The cells are
# spread over most of the core: wire length costs nothing at 82.6 kHz, and the
# detailed router gets room.
export DIE_AREA          = 0 0 140 140
export CORE_AREA         = 20 20 120 120
export PLACE_DENSITY     = 0.30

# Routing on the cells' grid, a third of each layer held back
export MAKE_TRACKS       = $(abspath $(DESIGN_DIR)/make_tracks.tcl)
export FASTROUTE_TCL     = $(abspath $(DESIGN_DIR)/fastroute.tcl)

# Clock tree
# Liberty limits fanout to 8 on the tree as well, so a leaf takes 8 sinks at most.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Hold repair
# Repaired to 100 ps past zero at both corners, because the flow times without the
# 5 % derate that sign-off applies.
export HOLD_SLACK_MARGIN = 0.1

# Fill cells alone: the decap cells break rule M1.b of the kit's deck
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2

# The detailed router's seed, the flow's only one
export OR_SEED           = 1
