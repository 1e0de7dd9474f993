# Worst slack at each corner, and power with fb at its rate in lock. The
# flow sources this inside a procedure, so the report's path is passed along.
proc corner_heading { path text } {
  set file [open $path a]
  puts $file "Corner: $text"
  close $file
}

proc corner_report { path } {
  close [open $path w]
  foreach corner $::env(CORNERS) {
    corner_heading $path "$corner setup"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 3 >> $path
    corner_heading $path "$corner hold"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 3 >> $path
  }

  # In lock fb runs at f_REF, so fb is set to 10 ns for the power estimate.
  # Activities are the timer's defaults.
  create_clock -name fb -period 10.0 [get_ports fb]
  set_propagated_clock [get_clocks fb]
  foreach corner $::env(CORNERS) {
    corner_heading $path "$corner power, fb at 10 ns"
    report_power -scene $corner -digits 4 >> $path
  }
}

corner_report $::env(REPORTS_DIR)/6_corner.rpt
