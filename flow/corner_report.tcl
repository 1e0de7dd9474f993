# Worst slack at each corner, power with fb at its rate in lock, and power
# from the activity of a simulated locked state. The flow sources this inside
# a procedure, so the report's path is passed along.
proc corner_heading { path text } {
  set file [open $path a]
  puts $file "Corner: $text"
  close $file
}

proc report_line { path text } {
  set file [open $path a]
  puts $file $text
  close $file
}

# The VCD reader matches a signal's name to a pin, so in the flat netlist only
# the ports match. Synthesis keeps the RTL's register and wire names on their
# nets, so we declare each bit again under the name of every pin on the net of
# that name. The flow bench has already split the VCD into one signal a bit.
proc vcd_on_pins { source target } {
  set pins_by_net [dict create]
  foreach net [get_nets *] {
    set pins {}
    foreach pin [get_pins -quiet -of_objects $net] {
      lappend pins [get_full_name $pin]
    }
    dict set pins_by_net [string map {\\ {}} [get_full_name $net]] $pins
  }
  # A port's net has the port's name. Ports are added by name because the
  # supply nets have ports that get_ports -of_objects can't name.
  foreach port [concat [all_inputs] [all_outputs]] {
    set name [get_full_name $port]
    dict lappend pins_by_net [string map {\\ {}} $name] $name
  }

  set in [open $source r]
  set out [open $target w]
  set declared 0
  while { [gets $in line] >= 0 } {
    if { [regexp {^\$var wire 1 (\S+) (\S+) \$end$} $line -> code name] } {
      set pins {}
      if { [dict exists $pins_by_net $name] } {
        set pins [dict get $pins_by_net $name]
      } elseif { [string match */* $name] } {
        # a port of a kit cell placed in the RTL, such as a clock gate's GCLK
        foreach pin [get_pins -quiet $name] {
          lappend pins [get_full_name $pin]
        }
      }
      foreach pin $pins {
        puts $out "\$var wire 1 $code $pin \$end"
        incr declared
      }
      continue
    }
    puts $out $line
    if { [string match {$enddefinitions*} $line] } {
      break
    }
  }
  fcopy $in $out
  close $in
  close $out
  return $declared
}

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
  vcd_on_pins $::env(CTRL_LOCKED_BITS) $pin_vcd
  corner_heading $path "$corner annotation, VCD bits on every pin of their nets"
  read_vcd -scope ctrl $pin_vcd
  report_activity_annotation >> $path

  corner_heading $path "$corner locked-power, activity from the VCD"
  report_power -scene $corner -digits 4 >> $path

  corner_heading $path "$corner clock-pins, density (1/s), duty, origin and pin of each flip-flop"
  set lines {}
  foreach pin [all_registers -edge_triggered -clock_pins] {
    lappend lines "[get_property $pin activity] [get_full_name $pin]"
  }
  report_line $path [join $lines "\n"]

  corner_heading $path "$corner clock-gates"
  set lines {}
  foreach inst [get_cells *] {
    if { [string match *dlclkp* [get_property $inst ref_name]] } {
      lappend lines [get_full_name $inst]
    }
  }
  report_line $path [join $lines "\n"]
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
