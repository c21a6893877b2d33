# The worst paths of each corner alone, after the final report's extraction. seq_flow.py reads
# this report for the slack figures.
set checks $::env(REPORTS_DIR)/6_corner_checks.rpt
file delete $checks
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay min_max -group_path_count 3 -digits 4 \
    -format full_clock_expanded >> $checks
}
