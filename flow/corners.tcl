# Worst path of each group at each corner on its own; ORFS reports only the worst over both.
set path $::env(REPORTS_DIR)/6_corners.rpt
file delete $path
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -digits 4 >> $path
}
