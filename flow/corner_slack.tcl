# worst slack of each path group at each library corner, after extraction
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set file [open $report w]
close $file

foreach scene $::env(CORNERS) {
  foreach delay {max min} {
    set file [open $report a]
    puts $file "Scene $scene path_delay $delay"
    close $file
    report_checks -path_delay $delay -scenes $scene -format slack_only -digits 4 >> $report
  }
}
