export DESIGN_NAME = coira_logic
export PLATFORM = sky130hd

# SOURCES
# flow/run.sh sets COIRA_ROOT to the project's root.
export VERILOG_FILES = $(sort $(wildcard $(COIRA_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(COIRA_ROOT)/flow/coira_logic.sdc

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# CORNERS
# ss at -40 C is the slower of the two ss views at 1.60 V. ff at -40 C is the
# faster of the two ff views at 1.95 V in the flops and buffers that set hold.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# The port budgets follow the clock tree, so the SDC is read again once the
# tree is built, and timing is repaired after that (flow/post_cts.tcl).
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(COIRA_ROOT)/flow/post_cts.tcl
export COIRA_SDC = $(SDC_FILE)

# CLOCK TREE
# Built only below the clock gate, because CLK runs in sleep (flow/pre_cts.tcl).
export PRE_CTS_TCL = $(COIRA_ROOT)/flow/pre_cts.tcl
