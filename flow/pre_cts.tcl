# Padding, and the clock nets that get no tree
source $::env(CTRL_PADDING)

# fb and the monitor sampler's clock each reach a few flip-flops that run on
# every cycle in lock. Trees there cost about 80 uW (clkbuf_8), and fb's
# input buffer and the sampler's clock gate drive those flip-flops within the
# slew and capacitance limits without one. A name that is missing stops the
# flow, so that a renamed net can't quietly get its tree back.
set unbuffered_clocks {fb sample_clock}
foreach name $unbuffered_clocks {
  if { [llength [get_nets -quiet $name]] != 1 } {
    error "the clock net $name, which is to get no tree, is not in the design"
  }
}
set_cts_config -skip_nets $unbuffered_clocks
