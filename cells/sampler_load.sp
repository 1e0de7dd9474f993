* sampler_load: clock-pin load of one lane sampler whose q is not read
* These are the four clock devices of sampler as gate capacitors, so their types
* and sizes must follow xp2, xp3, xn3 and xn4 there. x takes the level that the
* sampler's own x node holds: vdd for a lane with d low, vss for d high.
* xn4 has its source on x as well. Its source in the sampler rides up with the
* clock to a threshold below qb, and x matches that to -3 % of the sampler's
* charge per edge where vss gave +5 %.
.subckt sampler_load clk x vdd vss
xp2 x clk x vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ x and n1 settle at the level of x
xp3 vdd clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 nf=1 $ precharged y, on vdd
xn3 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 nf=1 $ n2 sits at vss while the device is on
xn4 x clk x vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 nf=1 $ qb settles at the level of x
.ends sampler_load
