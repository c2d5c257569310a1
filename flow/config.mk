export DESIGN_NAME = skitra_seq
export DESIGN_NICKNAME = skitra_seq
export PLATFORM = sky130hd

SKITRA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
SKITRA_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(SKITRA_ROOT)/rtl/skitra_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SKITRA_ROOT)/flow/constraint.sdc

# corners
# ss at 1.60 V and -40 C is the slowest hd view inside 1.62 V and -20 C (at this
# low supply the cells are slower cold than hot), ff at 1.95 V and -40 C the
# fastest; the 5 % early derate covers the 30 mV from 1.95 to 1.98 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKITRA_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKITRA_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.4

# timing repair after the tree, with the clock propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SKITRA_ROOT)/flow/post_cts.tcl
export SKITRA_SDC = $(SDC_FILE)

export OR_SEED = 17
export NUM_CORES = 2
