# ==============================================================================
# constraint.sdc -- clocks, port budgets and crossings of phy_ctrl
# ==============================================================================
current_design phy_ctrl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# ctl_clk is ring/8 with the ring at its calibration maximum at ff (1.24 GHz
# at code 127). The word domain is held in reset while injection is off, so
# word_clk (ring/8) and the demux load (ring/4) are timed with the ring at
# 800 MHz, a third above the strobe, which covers the unlocked trial codes
# of the lock search just past the upper lock edge. strobe_div is timed 20 %
# above its nominal 600 MHz strobe.
set ctl_period    6.0
set word_period   10.0
set demux_period  5.0
set strobe_period 44.4
set io_pct        0.2
set derate        0.05

create_clock -name ctl_clk    -period $ctl_period    [get_ports ctl_clk]
create_clock -name word_clk   -period $word_period   [get_ports word_clk]
create_clock -name strobe_div -period $strobe_period [get_ports strobe_div]

# rx_bits is launched by the demux4 load clock, which is not a port here.
# It and word_clk divide the same clk_p, so it is a virtual clock timed
# together with word_clk, whose two edges each take one demux word.
create_clock -name demux_load -period $demux_period

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set ctl_inputs   [get_ports {addr* wdata* we}]
set ctl_outputs  [get_ports {rdata* dac_code* inj_en tap* rx_pattern* slip_clear
                             cal_done cal_timeout no_strobe train_done train_fail
                             lock_lost busy}]
set word_inputs  [get_ports wr_data*]
set word_outputs [get_ports {tx_word* rd_data*}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  [expr $ctl_period * $io_pct]    -clock ctl_clk    $ctl_inputs
set_output_delay [expr $ctl_period * $io_pct]    -clock ctl_clk    $ctl_outputs
set_input_delay  [expr $word_period * $io_pct]   -clock word_clk   $word_inputs
set_output_delay [expr $word_period * $io_pct]   -clock word_clk   $word_outputs
set_input_delay  [expr $demux_period * $io_pct]  -clock demux_load [get_ports rx_bits*]
set_output_delay [expr $strobe_period * $io_pct] -clock strobe_div [get_ports ctl_clk_stopped]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# A pattern that matches nothing stops the flow, to avoid a silent exception.
proc matching {kind patterns} {
  set objects {}
  foreach pattern $patterns {
    set found [get_$kind -quiet $pattern]
    if {[llength $found] == 0} {
      error "constraint.sdc: no $kind match $pattern"
    }
    lappend objects {*}$found
  }
  return $objects
}

# rst_n and slip_seen have no clock of their own. They are given one at zero
# delay so that the timer traces them and the exceptions below apply.
set_input_delay 0 -clock ctl_clk [get_ports {rst_n slip_seen}]

# rst_n is asserted asynchronously and released in each domain by its own
# reset synchroniser, so it has no timed path. The word domain's reset also
# follows inj_en from ctl_clk, asserted and released the same way.
set_false_path -from [get_ports rst_n] \
  -to [matching pins {u_ctl_reset.*/RESET_B u_word_reset.*/RESET_B u_strobe_reset.*/RESET_B}]
set_false_path -from [get_clocks ctl_clk] -to [matching pins u_word_reset.*/RESET_B]

# Every synchroniser's first stage is bounded to one period of its own
# clock, from a register or a port, with no hold check.
proc crossing {from period pins} {
  set to [matching pins $pins]
  set_max_delay $period -ignore_clock_latency -from $from -to $to
  set_false_path -hold -from $from -to $to
}

# slip_seen comes from the analog slip detector with no clock, and strobe_div
# is sampled as a level to count its edges.
crossing [get_ports slip_seen]    $ctl_period u_slip_sync.meta*/D
crossing [get_clocks strobe_div]  $ctl_period u_strobe_sync.meta*/D

# Alignment flag and snapshot acknowledge from word_clk into ctl_clk
crossing [get_clocks word_clk] $ctl_period {u_align_sync.meta*/D u_ack_sync.meta*/D}

# Slip, run, checker clear and snapshot request from ctl_clk into word_clk.
# slip lands bit by bit, which training allows for by waiting 16 words.
crossing [get_clocks ctl_clk] $word_period \
  {u_slip_word.meta*/D u_run_word.meta*/D u_clear_word.meta*/D u_request_word.meta*/D}

# Watchdog toggle from ctl_clk into strobe_div
crossing [get_clocks ctl_clk] $strobe_period u_watchdog.u_toggle_sync.meta*/D

# slip is quasi-static: training waits 16 words after every change and run
# never changes it, so the slip select has two word_clk cycles to settle.
set slip_from [matching cells u_slip_word.q*]
set slip_to   [matching cells u_rx_gearbox.word*]
set_multicycle_path 2 -setup -from $slip_from -to $slip_to
set_multicycle_path 1 -hold  -from $slip_from -to $slip_to

# The error snapshot has no synchroniser of its own. It is loaded as the
# acknowledge toggles and is still for two ctl_clk cycles when ctl_clk takes
# it, so it is bounded to one ctl_clk period with no hold check.
set snapshot_from [matching cells snapshot_word*]
set snapshot_to   [matching cells errors_ctl*]
set_max_delay $ctl_period -ignore_clock_latency -from $snapshot_from -to $snapshot_to
set_false_path -hold -from $snapshot_from -to $snapshot_to

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------
set_timing_derate -early -cell_delay [expr 1 - $derate]
set_timing_derate -early -net_delay  [expr 1 - $derate]
set_timing_derate -late  -cell_delay [expr 1 + $derate]
set_timing_derate -late  -net_delay  [expr 1 + $derate]
