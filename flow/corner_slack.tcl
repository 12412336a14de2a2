# ==============================================================================
# corner_slack.tcl -- worst slack of each path group at each corner
# ==============================================================================
# The flow's own report gives the worst slack over both corners at once, so
# the final report step writes each corner apart, after extraction.
set filename $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $filename w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set report [open $filename a]
    puts $report "\n=========================================================================="
    puts $report "corner $corner report_checks -path_delay $delay"
    puts $report "--------------------------------------------------------------------------"
    close $report
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $filename
  }
}
