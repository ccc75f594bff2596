# pga_ctrl in the stock OpenROAD flow
# scripts/flow_pga_ctrl.py runs the flow with this file as DESIGN_CONFIG. Paths count from this
# file's folder, so the flow finds the project wherever it is checked out.

PGA_CTRL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# Design
export DESIGN_NAME = pga_ctrl
export DESIGN_NICKNAME = pga_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PGA_CTRL_FLOW)/../../rtl/pga_ctrl.sv
export SDC_FILE = $(PGA_CTRL_FLOW)/constraint.sdc

# The flow's Yosys reads SystemVerilog through its built-in slang front end
export SYNTH_HDL_FRONTEND = slang

# Corners
# The flow repairs at both ends, the kit's slow cells at 1.08 V and 125 C and its fast cells at
# 1.32 V and -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Late phase copies
# Marked untouchable once synthesised, so that no later stage removes or resizes them, and
# released only while the clock tree is built
export POST_SYNTH_TCL = $(PGA_CTRL_FLOW)/post_synth.tcl
export PRE_CTS_TCL = $(PGA_CTRL_FLOW)/pre_cts.tcl

# Floorplan
# A dozen cells need little room, but the platform's power grid needs a core about 54 um wide for
# its TopMetal1 straps. The 20 um margin holds its power ring.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.65

# Routing tracks on the cells' grid
export MAKE_TRACKS = $(PGA_CTRL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(PGA_CTRL_FLOW)/fastroute.tcl

# Clock tree
# The kit's Liberty allows a fanout of 8, which binds the tree's leaves and its root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair once the tree is built, against the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PGA_CTRL_FLOW)/post_cts.tcl
export PGA_CTRL_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Fill
# Plain fill cells only. The platform's list adds decap cells, which this design leaves out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
