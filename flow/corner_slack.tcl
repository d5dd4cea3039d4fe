# ==========================================================
# corner_slack.tcl  worst slack of the routed block per corner
# ==========================================================

# Runs after the finish stage's own report, on its extracted parasitics and
# the derated SDC, and writes one line for each corner and check.
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $report_file w]
puts $report [format "%-8s %-8s %s" corner check slack_ns]

foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack -corner $corner -$side]
    puts $report [format "%-8s %-8s %.4f" $corner $check $slack]
  }
}
close $report

# worst paths at each corner, for reading
set paths_file $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete -force $paths_file
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -scenes $corner -path_delay $side -format full_clock_expanded \
      -fields {slew cap input net fanout} >> $paths_file
  }
}
