# sicfwd_top on sky130hd

SICFWD_ROOT := $(realpath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = sicfwd_top
export DESIGN_NICKNAME = sicfwd
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SICFWD_ROOT)/rtl/sicfwd_pkg.sv \
                       $(filter-out %/sicfwd_pkg.sv,$(sort $(wildcard $(SICFWD_ROOT)/rtl/*.sv)))
export SDC_FILE      = $(SICFWD_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Leave adders to ABC. The platform's map makes ripple chains of full-adder cells, which
# gave the PRBS7 error counters a 24 ns path at the slow corner.
export ADDER_MAP_FILE :=

# Timing corners
SICFWD_LIB_DIR  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SICFWD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SICFWD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55

# Timing repair after the tree, with port delays counted from the built tree
# Setup repair takes the worst 5% of failing endpoints. With all 7029 of them at the slow
# corner it had made 330 passes in two minutes, with the worst slack still at -5.7 ns.
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.05
export TNS_END_PERCENT        = 5
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SICFWD_ROOT)/flow/post_cts.tcl
export SICFWD_SDC             = $(SICFWD_ROOT)/flow/constraint.sdc

# Worst paths at each corner after the final extraction
export POST_FINAL_REPORT_TCL = $(SICFWD_ROOT)/flow/corner_report.tcl
