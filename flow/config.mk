# Wake flag, stock flow configuration

LOGIC_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export LOGIC_HOME

export DESIGN_NAME = wake_flag
export DESIGN_NICKNAME = wake_flag
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_HOME)/rtl/wake_flag.sv
export SDC_FILE = $(LOGIC_HOME)/flow/wake_flag.sdc
export FLAG_SDC = $(SDC_FILE)

# library corners
# The flow repairs only one corner unless both are loaded.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan
# The core is 60 um wide for the platform's TopMetal straps, which stopped the power grid with
# PDN-0185 in a 20 um core. The die leaves 20 um around it for the power ring.
export DIE_AREA = 0 0 100.8 100.8
export CORE_AREA = 20.16 20.16 80.64 80.64
export PLACE_DENSITY = 0.2

# routing tracks on the cells' grid
export MAKE_TRACKS = $(LOGIC_HOME)/flow/tracks.tcl
export FASTROUTE_TCL = $(LOGIC_HOME)/flow/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_HOME)/flow/post_cts.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack report
export POST_FINAL_REPORT_TCL = $(LOGIC_HOME)/flow/slack_report.tcl
