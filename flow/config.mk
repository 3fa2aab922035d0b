# shine_fsm on ihp-sg13g2, read by ORFS's Makefile through DESIGN_CONFIG
SHINE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SHINE_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = shine_fsm
export DESIGN_NICKNAME = shine_fsm
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(SHINE_FLOW)/../rtl/shine_fsm.sv)
export SDC_FILE = $(SHINE_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's Liberty, which the timing check reads too
export TYP_LIB_FILES = $(SHINE_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(SHINE_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SHINE_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib

# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(SHINE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SHINE_FLOW)/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
