# Sequencer flow settings

FLOW_PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = tsense_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_PROJECT)/rtl/tsense_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_PROJECT)/flow/tsense_seq.sdc

# The stock flow reads the first -period of the SDC as picoseconds, which would ask ABC for 1 GHz.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree
# The port delays follow the built tree, so the SDC is read again before timing repair. The flow
# unsets SDC_FILE by then, hence its own name for the path.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_PROJECT)/flow/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
