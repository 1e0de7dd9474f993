# Report sections of the locked state's activity, for the flow's corner
# report and the power step after the flow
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
# nets, and a netlist's own VCD has every net, so we declare each bit again
# under the name of every pin on the net of that name. The flow bench has
# already split the VCD into one signal a bit.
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

# Annotation, power, clock pins and clock gates at one corner from a VCD
# split into bits, each bit put on the pins of its net in pin_vcd
proc locked_sections { path corner bits_vcd pin_vcd } {
  vcd_on_pins $bits_vcd $pin_vcd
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
