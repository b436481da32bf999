set corner_report $::env(REPORTS_DIR)/6_corners.rpt
file delete $corner_report

# WORST SLACK BY CORNER
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set section [open $corner_report a]
    puts $section "corner $corner $check"
    close $section
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 2 >> $corner_report
  }
}
