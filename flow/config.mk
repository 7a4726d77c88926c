# fe_sequencer on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
PDK_ROOT ?= /opt/pdk
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = fe_sequencer
export DESIGN_NICKNAME = fe_sequencer
export PLATFORM = sky130hd

# design sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/fe_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/fe_sequencer.sdc

# the flow clears SDC_FILE before clock tree synthesis
export FE_SEQUENCER_SDC = $(FLOW_DIR)/fe_sequencer.sdc

# repair at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# repair after the tree, against the tree's own latency
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Build a tree for clk alone. The re-arm flop is the only sink of frame_start,
# and a tree there would also buffer the gates that read frame_start as data.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk

# row line drivers at the ports
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# floorplan
export DIE_AREA = 0 0 200 200
export CORE_AREA = 5.52 5.44 194.12 193.12
export PLACE_DENSITY = 0.45

export NUM_CORES = 2
