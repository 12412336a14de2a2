# ==============================================================================
# config.mk -- ORFS configuration of phy_ctrl on sky130hd
# ==============================================================================
export DESIGN_NAME = phy_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# ABC reads the period in ps, and the SDC gives it in ns
export ABC_CLOCK_PERIOD_IN_PS = 6000

# Full-adder cells make ripple carries, too slow for ctl_clk at ss
export ADDER_MAP_FILE :=
export SYNTH_ARGS      = -booth

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION       = 40
export GPL_ROUTABILITY_DRIVEN = 0
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 10

# Timing is repaired once, on global-route parasitics
export SKIP_CTS_REPAIR_TIMING = 1

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
