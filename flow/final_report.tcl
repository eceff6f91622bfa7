# ----------------------------------------------------------------------------
# final_report.tcl   clock and worst slacks at each corner
# ----------------------------------------------------------------------------
# Runs at the end of the final report, with the extracted parasitics read,
# because the stock report gives the worst slack over both corners only. The
# flow sources this file inside a procedure, so nothing here is global.

set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $corner_report w]

proc corner_heading { report title } {
  set channel [open $report a]
  puts $channel "=========================================================================="
  puts $channel "finish $title"
  puts $channel "--------------------------------------------------------------------------"
  close $channel
}

corner_heading $corner_report "report_clock_properties"
report_clock_properties >> $corner_report

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    corner_heading $corner_report "report_checks -scenes $corner -path_delay $delay"
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 3 \
      >> $corner_report
  }
}
