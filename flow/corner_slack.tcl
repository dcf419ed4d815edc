# ============================================================================
# corner_slack.tcl    Worst slack of each corner after extraction
# ============================================================================

# The stock report gives each path group at its worst corner only, so the
# slack of every group at every corner is written beside it.
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $slack_report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $slack_report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $slack_report
  }
}
