# ==============================================================================
# config.mk -- ORFS configuration of phy_ctrl on sky130hd
# ==============================================================================
export DESIGN_NAME = phy_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# ABC maps with the typical Liberty, whose cells are about 2.5 times
# faster than the slow corner's, so it is given ctl_clk's 6 ns scaled down
export ABC_CLOCK_PERIOD_IN_PS = 2400

# Full-adder cells make ripple carries, too slow for ctl_clk at ss
export ADDER_MAP_FILE :=
export SYNTH_ARGS      = -booth

# maj3, or3 and or4 are quick in the typical Liberty that ABC maps with and
# two to three times slower at the slow corner, where chains of them set the
# critical paths, so they are kept out
export DONT_USE_CELLS = sky130_fd_sc_hd__maj3_* sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or4_* \
                        sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_*

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION       = 50
export PLACE_DENSITY_LB_ADDON = 0.1
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.05
export TNS_END_PERCENT        = 100

# A site of space beside each cell leaves the router room to reach the pins,
# and global routing leaves most of met1 to them (fastroute.tcl)
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL                      = $(DESIGN_DIR)/fastroute.tcl

# Timing is repaired once, on global-route parasitics, and the stock
# per-stage reports are left out; the final report writes each corner
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_REPORT_METRICS    = 1

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
