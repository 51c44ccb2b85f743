# self-test sequencer on ihp-sg13g2
export DESIGN_NAME = selftest_sequencer
export DESIGN_NICKNAME = selftest_sequencer
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/selftest_sequencer.sv)
export SDC_FILE = $(FLOW_DIR)selftest_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's Liberty throughout; the platform holds copies of an older release
PDK_ROOT ?= /opt/pdk
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan; the power grid needs a core of at least about 54 um and 20 um for its rings
export DIE_AREA = 0 0 100.32 105.84
export CORE_AREA = 20.16 22.68 80.16 83.16
export PLACE_DENSITY = 0.5

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
