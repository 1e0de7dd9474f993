# Worst slack at each corner, and power with fb at its rate in lock
set corner_report $::env(REPORTS_DIR)/6_corner.rpt
close [open $corner_report w]

proc corner_heading { text } {
  set file [open $::corner_report a]
  puts $file "Corner: $text"
  close $file
}

foreach corner $::env(CORNERS) {
  corner_heading "$corner setup"
  report_checks -path_delay max -scenes $corner -format slack_only >> $corner_report
  corner_heading "$corner hold"
  report_checks -path_delay min -scenes $corner -format slack_only >> $corner_report
}

# In lock fb runs at f_REF, so fb is set to 10 ns for the power estimate.
# Activities are the timer's defaults.
create_clock -name fb -period 10.0 [get_ports fb]
set_propagated_clock [get_clocks fb]
foreach corner $::env(CORNERS) {
  corner_heading "$corner power, fb at 10 ns"
  report_power -scene $corner >> $corner_report
}
