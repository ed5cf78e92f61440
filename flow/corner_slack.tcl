# worst setup and hold paths at each corner, on the extracted routed design
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set out [open $report w]
puts $out "slack in ns of $::env(DESIGN_NAME) after detailed routing, with 6_final.spef"
close $out
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

# one worst path for each path group
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -path_delay $side -scenes $corner -format full_clock_expanded \
      -fields {slew cap fanout} -digits 4 >> $report
  }
}
