# Worst slack at each corner, power with fb at its rate in lock, and power
# from the activity of a simulated locked state. The flow sources this inside
# a procedure, so the report's path is passed along.
source [file join [file dirname [info script]] locked_activity.tcl]

proc locked_report { path } {
  set corner typical
  foreach name {CTRL_LOCKED_VCD CTRL_LOCKED_BITS CTRL_LOCKED_SCOPE} {
    if { ![info exists ::env($name)] } {
      report_line $path "No locked-state VCD: $name is not set."
      return
    }
  }

  corner_heading $path "$corner rtl-annotation, VCD signals by their RTL names"
  read_vcd -scope $::env(CTRL_LOCKED_SCOPE) $::env(CTRL_LOCKED_VCD)
  report_activity_annotation >> $path

  set pin_vcd [file join [file dirname $::env(CTRL_LOCKED_BITS)] locked_pins.vcd]
  locked_sections $path $corner $::env(CTRL_LOCKED_BITS) $pin_vcd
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

  locked_report $path
}

corner_report $::env(REPORTS_DIR)/6_corner.rpt
