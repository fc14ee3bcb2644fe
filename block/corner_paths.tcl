# Slowest path at each library corner

# Run as POST_FINAL_REPORT_TCL, after the final step has read the routed parasitics.
set path_report $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete $path_report
foreach corner {tt ss} {
  report_checks -path_delay max -corner $corner -format full -digits 3 >> $path_report
}
puts "corner paths: $path_report"
