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

# Floorplan and placement
# Timing-driven placement took over ten of the placement's eleven minutes, so it is left out.
# Placement was congested at 40 % (routing congestion 1.12 with 6 to 9 % of tiles overflowed).
export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.50
export GPL_TIMING_DRIVEN = 0

# No delay cells for buffering
# Repair used clkdlybuf4s15_1 as a fanout buffer on rst_ni, at 1.7 ns a stage at the slow corner.
export DONT_USE_CELLS = \
    sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
    sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
    sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
    sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2 \
    sky130_fd_sc_hd__dlygate4sd1_1 sky130_fd_sc_hd__dlygate4sd2_1 sky130_fd_sc_hd__dlygate4sd3_1 \
    sky130_fd_sc_hd__dlymetal6s2s_1 sky130_fd_sc_hd__dlymetal6s4s_1 sky130_fd_sc_hd__dlymetal6s6s_1

# Routing
export FASTROUTE_TCL = $(SICFWD_ROOT)/flow/fastroute.tcl

# No IR drop analysis in the final report; it is no figure of this flow
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Timing repair after the tree, with port delays counted from the built tree
# Setup repair takes the worst 5 % of failing endpoints. Over all 6,331 of them at the slow
# corner it had made 1,390 passes in four minutes with the worst slack at -3.8 ns.
export SETUP_SLACK_MARGIN     = 0.05
export HOLD_SLACK_MARGIN      = 0.05
export TNS_END_PERCENT        = 5
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SICFWD_ROOT)/flow/post_cts.tcl
export SICFWD_SDC             = $(SICFWD_ROOT)/flow/constraint.sdc

# Worst paths at each corner after the final extraction
export POST_FINAL_REPORT_TCL = $(SICFWD_ROOT)/flow/corner_report.tcl
