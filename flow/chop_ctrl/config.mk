# chop_ctrl on ihp-sg13g2, stock ORFS flow
export DESIGN_NAME = chop_ctrl
export DESIGN_NICKNAME = chop_ctrl
export PLATFORM = ihp-sg13g2

HERE := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ROOT := $(abspath $(HERE)/../..)

export VERILOG_FILES = $(ROOT)/rtl/chop_ctrl.sv
export SDC_FILE = $(HERE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The platform keeps an older copy of the Liberty (revision 0.1.3). Every view is taken from
# the kit's own (0.1.4), which towchop.flow times the final layout with.
LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# At 30 % the core is too narrow for the platform's TopMetal2 straps (PDN-0185).
export CORE_UTILIZATION = 20
export MAKE_TRACKS = $(HERE)/make_tracks.tcl

# clock tree
# Liberty limits every net to a fanout of 8, the clock tree's too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(HERE)/fastroute.tcl

# The platform's list has decap cells too. Only plain fill goes in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
