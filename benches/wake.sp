* wake from power-down: the whole top through the logic's wake sequence, with the reference running
.include ../cells/essaline.sp
.include lock_logic.sp
.include lock_loads.sp

vdd vdd 0 {vdd}

* The host raises reg_write at twrite, just after a falling reference edge,
* which raises refon and opens refbuf's gate. refi's next rising edge takes
* the write, and the logic changes its outputs on refi's falling edges. twake
* is the edge after the write, where pd falls and preset rises, and trelease
* the edge where pdph falls, at the end of the preset state: 180 ns later
* when the loop wakes by a write, in the logic bench. A wake by rst_n drops
* pd when rst_n falls, earlier, which leaves the ring more time. band 4 and
* N = 8 are held, as the logic leaves them through power-down.
.param twrite=10.4n
.param twake=20.4n
.param trelease=200.4n
.param tedge=100p

* A run of the whole cycle powers the loop down again at tsleep, a falling
* edge, and wakes it tdown later by the same sequence. By default tsleep
* lies far past the run's end.
.param tsleep=1
.param tdown=500n

* ctrl's outputs through its output drivers, which invert
vlogic vlogic 0 {vdd}
vpdb pdb 0 pwl(0 0 {twake} 0 {twake+tedge} {vdd} {tsleep} {vdd} {tsleep+tedge} 0
+ {tsleep+tdown} 0 {tsleep+tdown+tedge} {vdd})
vpresetb presetb 0 pwl(0 {vdd} {twake} {vdd} {twake+tedge} 0 {tsleep} 0 {tsleep+tedge} {vdd}
+ {tsleep+tdown} {vdd} {tsleep+tdown+tedge} 0)
vpdphb pdphb 0 pwl(0 0 {trelease} 0 {trelease+tedge} {vdd} {tsleep} {vdd} {tsleep+tedge} 0
+ {tsleep+tdown+trelease-twake} 0 {tsleep+tdown+trelease-twake+tedge} {vdd})
vrefonb refonb 0 pwl(0 {vdd} {twrite} {vdd} {twrite+tedge} 0 {tsleep} 0 {tsleep+tedge} {vdd}
+ {tsleep+tdown+twrite-twake} {vdd} {tsleep+tdown+twrite-twake+tedge} 0)
venb enb 0 {vdd}
vband2b band2b 0 0
vband1b band1b 0 {vdd}
vband0b band0b 0 {vdd}
vn3b n3b 0 0
vn2b n2b 0 {vdd}
vn1b n1b 0 {vdd}
vn0b n0b 0 {vdd}
xpd pdb pd vlogic 0 lock_driver
xpdph pdphb pdph vlogic 0 lock_driver
xrefon refonb refon vlogic 0 lock_driver
xpreset presetb preset vlogic 0 lock_driver
xen enb en vlogic 0 lock_driver
xband2 band2b band2 vlogic 0 lock_driver
xband1 band1b band1 vlogic 0 lock_driver
xband0 band0b band0 vlogic 0 lock_driver
xn3 n3b n3 vlogic 0 lock_driver
xn2 n2b n2 vlogic 0 lock_driver
xn1 n1b n1 vlogic 0 lock_driver
xn0 n0b n0 vlogic 0 lock_driver

* reference at 100 MHz through its source impedance
vrefsource refsource 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rref refsource ref 200

xpll ref ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refi fb q band2 band1 band0 n3 n2 n1 n0 preset en pd pdph refon vdd 0 essaline
vlane vlane 0 {vdd}
xlanes ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vlane 0 lock_lanes

* Start from the power-down operating point. The detector's output latches
* and the monitor sampler's keeper are bistable, so they are set with .ic
* and released, as in the power-down bench: both sides of the detector
* reset and qb low.
.ic v(xpll.xcontrol.xpfd.yu)={vdd} v(xpll.xcontrol.xpfd.yut)={vdd} v(xpll.xcontrol.xpfd.yui)=0
.ic v(xpll.xcontrol.xpfd.yd)={vdd} v(xpll.xcontrol.xpfd.ydt)={vdd} v(xpll.xcontrol.xpfd.ydi)=0
.ic v(xpll.xcontrol.xmonitor.qb)=0 v(q)={vdd}

* gmin as in the power-down bench, where it converges at every corner
.options method=trap gmin=1e-14
.end
