export DESIGN_NAME = wasp_seq
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# the project's own gate netlist, so the placed cells are those that the benches simulate
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/seq/wasp_seq.v
export SDC_FILE = $(FLOW_DIR)/wasp_seq.sdc

# The macro runs from 1.62 to 1.98 V and -40 to 85 C. The slowest installed view at or
# below 1.62 V is ss at 1.60 V, where the cells are slower cold than at 100 C
# (temperature inversion), and the fastest is ff at 1.95 V and -40 C. No ff view above
# 1.95 V is installed, so the hold margin below covers the last 30 mV.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.5

# clk must reach its and2 with no buffer, and hold drives the core's switches directly
export DONT_BUFFER_PORTS = 1

# Only clk is offered as a tree root. It has one sink, the and2, so no tree is built, and
# the gated clock keeps the single and2 of the gate netlist as its driver.
export CTS_ARGS = -clk_nets clk

export OR_SEED = 1
