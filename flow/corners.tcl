# Worst slack at each corner of the routed logic

set path $::env(REPORTS_DIR)/6_corners.rpt
file delete $path
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $path a]
    puts $report "corner $corner $check"
    close $report
    report_checks -path_delay $delay -scenes $corner -format slack_only >> $path
  }
}

# Keep the constraints as timed, derate included
write_sdc -no_timestamp $::env(RESULTS_DIR)/6_corners.sdc
