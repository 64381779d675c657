# Worst setup and hold slack at each corner

set corner_report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
file delete -force $corner_report
foreach corner $::env(CORNERS) {
  foreach {check path} {setup max hold min} {
    set heading [open $corner_report a]
    puts $heading "corner $corner $check"
    close $heading
    report_checks -scenes $corner -path_delay $path -format slack_only -digits 4 >> $corner_report
  }
}

# worst paths, for reading
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay min_max -format full_clock_expanded -digits 4 >> $corner_report
}
