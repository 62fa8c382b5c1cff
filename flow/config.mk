# Controller through the stock flow on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = controller
export PLATFORM = ihp-sg13g2
# The flow takes the netlist of `make controller`, because its own synthesis would emulate the
# state flip-flops' asynchronous set and reset with extra flip-flops and a latch.
export VERILOG_FILES = $(PROJECT_DIR)/build/controller/controller.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export WORK_HOME ?= $(PROJECT_DIR)/build/flow
export NUM_CORES = 2

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core sits on the site and row grid (0.48 by 3.78 um) and leaves at least 20 um on each
# side for the power ring.
export DIE_AREA = 0 0 141.12 147.42
export CORE_AREA = 20.16 22.68 120.96 124.74
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
