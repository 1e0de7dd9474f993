# Padding, and the clock nets that get no tree
source $::env(CTRL_PADDING)

# refi reaches only the three clock gates on it and the block count. The tree
# builder gave those six pins a root and two leaves, about 33 uW in the locked
# state, so one clock buffer at their centre drives them instead. The tree
# step legalises it.
set block [ord::get_db_block]
set refi_net [$block findNet refi]
if { $refi_net eq "NULL" } {
  error "the clock net refi is not in the design"
}
set sum_x 0
set sum_y 0
set sinks 0
foreach iterm [$refi_net getITerms] {
  if { ![$iterm isInputSignal] } { continue }
  lassign [$iterm getAvgXY] found x y
  if { !$found } {
    error "the refi pin of [[$iterm getInst] getName] has no location"
  }
  set sum_x [expr {$sum_x + $x}]
  set sum_y [expr {$sum_y + $y}]
  incr sinks
}
if { $sinks == 0 } {
  error "the clock net refi has no sinks"
}
set dbu [expr {double([$block getDefUnits])}]
insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_4 -net refi -buffer_name refi_buffer \
  -net_name refi_clock -location [list [expr {$sum_x / $sinks / $dbu}] [expr {$sum_y / $sinks / $dbu}]]

set refi_loads [get_pins -quiet -of_objects [get_nets refi] -filter "direction == input"]
if { [llength $refi_loads] != 1 } {
  error "refi drives [llength $refi_loads] pins after its buffer was inserted"
}

# A gated clock that is missing stops the flow, so that a renamed net can't
# quietly lose its tree.
foreach name $::env(CTRL_TREE_CLOCKS) {
  if { [llength [get_nets -quiet $name]] != 1 } {
    error "the gated clock $name, which is to get a tree, is not in the design"
  }
}
