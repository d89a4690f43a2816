# worst paths at each corner
# The flow's own metrics give one worst slack over both corners, so each
# corner's worst setup and hold paths are written to a report of its own.
foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_finish_$corner.rpt
  report_checks -path_delay max -scenes $corner -digits 4 -format full_clock_expanded > $report
  report_checks -path_delay min -scenes $corner -digits 4 -format full_clock_expanded >> $report
}
