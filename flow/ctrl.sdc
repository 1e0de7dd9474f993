# Timing constraints of ctrl, in ns and pF

# Clocks
# fb's period is that of the fastest divided clock the logic can see: the
# extracted vco's top band reaches 1,565 MHz at ff with vctrl at 1.2 V, and N
# can be 4, so fb can run at 391 MHz. 2.5 ns covers it with a little margin.
create_clock -name refi -period 10.0 [get_ports refi]
create_clock -name fb -period 2.5 [get_ports fb]

# fb_half, fb divided by two, clocks the Gray counter on both of its edges
# and the reference watch on its rising edge.
create_generated_clock -name fb_half -source [get_ports fb] -divide_by 2 [get_pins {fb_half*/Q}]

# Clock gates
# The gates are the kit's dlclkp cells, which their Liberty marks as
# integrated clock gates, so the timer carries each clock from CLK to GCLK,
# through a cascade of gates too, with its own edges. Flip-flops on either
# edge of a gated clock therefore see refi or fb as they are, and no generated
# clock is needed. The enable is latched inside the cell, and the cell's
# setup and hold arcs on GATE against CLK time it like any flip-flop input,
# so no set_clock_gating_check is set. That command only adds checks where a
# clock meets an enable in a plain gate, and there is none here.

# After the tree is built the SDC is read again, and create_clock leaves
# the clocks ideal, so they are propagated here.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Register port
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock refi -max 3.0 $register_inputs
set_input_delay -clock refi -min 0.2 $register_inputs

# The monitor sampler's q settles 0.08 to 0.26 ns after refi's rising edge
# and is taken on the falling edge. The budget allows for its wire.
set_input_delay -clock refi -max 0.5 [get_ports q]
set_input_delay -clock refi -min 0.05 [get_ports q]

# rst_n is asserted asynchronously and released in the reference domain
set_input_delay -clock refi -max 3.0 [get_ports rst_n]
set_input_delay -clock refi -min 0.2 [get_ports rst_n]

# The chip's test program reads reg_rdata and lock
set chip_outputs [get_ports {reg_rdata[*] lock}]
set_output_delay -clock refi -max 3.0 $chip_outputs
set_output_delay -clock refi -min 0.0 $chip_outputs

# band, n, preset, en, pd and pdph drive switch gates in the IP over short
# wires. preset, en, pd and pdph leave on refi's falling edge and must settle
# before the next rising edge, where the phase detector compares, so their
# outside budget is kept to 1 ns.
# refon drives the latch of refbuf's gate, which closes on the raw
# reference's rising edge, up to 240 ps before refi's, so the same 1 ns
# holds it. It comes from pd and also straight from reg_write. That
# combinational path is timed from reg_write's 3 ns input delay to the next
# rising edge, 6 ns in all.
set loop_outputs [get_ports {band[*] n[*] preset en pd pdph refon}]
set_output_delay -clock refi -max 1.0 $loop_outputs
set_output_delay -clock refi -min 0.0 $loop_outputs

# Derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Crossings between refi and fb
# Three signals cross into synchronizers. fb_gray, the Gray count of divided
# edges, goes into gray_meta on refi's falling edge, and into monitor_gray,
# the monitor's own sample, on the same edge. block_gray, a three-bit Gray
# count of refi edges, goes into watch_meta on fb_half. The missing-reference
# flag ref_missing goes into missing_pipe on refi. We bound each crossing with
# set_max_delay rather than declaring the clocks asynchronous, so any other
# path between them stays timed and fails if one appears. A Gray bus stays
# coherent when its bits land within one period of the faster clock, because
# its value then moves by at most one step while they travel. fb's 2.5 ns is
# that period for both buses. Hold across the clocks has no meaning, so it is
# cut on the same paths.
# The crossings are picked by their endpoints and the source clock, because
# synthesis may merge or rename the source registers.
set gray_meta_regs [get_cells {gray_meta* monitor_gray*}]
set watch_meta_regs [get_cells watch_meta*]
set missing_first [get_cells {missing_pipe[0]*}]

set fb_clocks [get_clocks {fb fb_half}]

set_max_delay 2.5 -ignore_clock_latency -from $fb_clocks -to $gray_meta_regs
set_false_path -hold -from $fb_clocks -to $gray_meta_regs

set_max_delay 2.5 -ignore_clock_latency -from [get_clocks refi] -to $watch_meta_regs
set_false_path -hold -from [get_clocks refi] -to $watch_meta_regs

set_max_delay 2.5 -ignore_clock_latency -from $fb_clocks -to $missing_first
set_false_path -hold -from $fb_clocks -to $missing_first

# ref_quiet gates the lock output, which is read in the reference
# domain, so it gets the same 10 ns as a refi output, output delay included.
set lock_outputs [get_ports {lock reg_rdata[0]}]
set_max_delay 10.0 -ignore_clock_latency -from $fb_clocks -to $lock_outputs
set_false_path -hold -from $fb_clocks -to $lock_outputs

# rst_n's release is taken up by a synchronizer in the refi domain, and the
# fb counters leave reset on it directly, where a flip-flop that leaves one
# fb edge late only delays the count by that edge. Its removal check has no
# meaning and is cut. Its recovery against refi stays timed, and the paths
# into the fb flip-flops get the 3 ns input budget and one fb period, so that
# they all leave reset within one edge of each other.
set_false_path -hold -from [get_ports rst_n]
set_max_delay 5.5 -ignore_clock_latency -from [get_ports rst_n] -to [all_registers -clock $fb_clocks]
