export DESIGN_NAME = peat_march
export DESIGN_NICKNAME = peat_march
export PLATFORM = sky130hd

export VERILOG_FILES = $(PEAT_ROOT)/rtl/peat_march.sv
export SDC_FILE = $(PEAT_ROOT)/flow/peat_march.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# ABC reads its target in picoseconds, and the flow would take the SDC's 20 as 20 ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# TIMING REPAIR
# The SDC refers the port delays to the mean clock arrival, which exists only
# once the tree is built. The stock repair after CTS is therefore replaced by
# one that sources the SDC again first. SDC_FILE is gone by then.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PEAT_ROOT)/flow/post_cts.tcl
export PEAT_SDC = $(SDC_FILE)
