# Power at typical from the gate-level VCD of the routed ctrl in lock, run by
# the flow bench in an OpenROAD session of its own after the flow
source [file join [file dirname [info script]] locked_activity.tcl]

foreach name {PDK_ROOT CTRL_RESULTS CTRL_GATE_BITS CTRL_LOCKED_POWER} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "locked_power.tcl: $name is not set"
    exit 1
  }
}
set results $::env(CTRL_RESULTS)
set report $::env(CTRL_LOCKED_POWER)

define_corners typical
read_liberty -corner typical \
  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc

# fb runs at f_REF in lock, as in the corner report
create_clock -name fb -period 10.0 [get_ports fb]
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

close [open $report w]
set pin_vcd [file join [file dirname $::env(CTRL_GATE_BITS)] gate_pins.vcd]
locked_sections $report typical $::env(CTRL_GATE_BITS) $pin_vcd
