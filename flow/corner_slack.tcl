set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $slack_report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $slack_report a]
    puts $report "corner $corner $check"
    close $report
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
      -format full_clock_expanded -fields {slew cap fanout} -digits 4 >> $slack_report
  }
}

check_setup -verbose > $::env(REPORTS_DIR)/6_check_setup.rpt
