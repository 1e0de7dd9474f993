lane load bench: clock charge per edge of sampler_load against a lane sampler at 800 MHz
.options method=trap

vdd vdd 0 {vdd}

* 800 MHz clock with 100 ps edges, one kit driver for each clock pin
vclk clk 0 pulse(0 {vdd} 0.5n 100p 100p 525p 1.25n)

* Each driver ends in a quarter of a phase buffer's out driver and a quarter
* of the phase's 50 fF route, so the edges are a phase's. The sense source
* between driver and pin carries the pin's charge alone.
.subckt lane_driver in out vdd vss
rin in a 200
xan b a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
xap b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn out b vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.36 as=0.36 pd=3.08 ps=3.08
xbp out b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
cw_b b vss 1f
croute out vss 12.5f
.ends lane_driver

* sampler and load, d low
xdsl clk dsl vdd 0 lane_driver
vsense_sl dsl ck_sl 0
xsl ck_sl 0 q_sl vdd 0 sampler
xdll clk dll vdd 0 lane_driver
vsense_ll dll ck_ll 0
xll ck_ll vdd vdd 0 sampler_load

* sampler and load, d high
xdsh clk dsh vdd 0 lane_driver
vsense_sh dsh ck_sh 0
xsh ck_sh vdd q_sh vdd 0 sampler
xdlh clk dlh vdd 0 lane_driver
vsense_lh dlh ck_lh 0
xlh ck_lh 0 vdd 0 sampler_load

.control
set num_threads=1
tran 2p 10n
write laneload.raw v(ck_sl) v(ck_ll) v(ck_sh) v(ck_lh) i(vsense_sl) i(vsense_ll) i(vsense_sh) i(vsense_lh)
.endc
.end
