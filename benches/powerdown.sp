* power-down current: the whole top with pd high, at its leakage balance and with the reference running
.include ../cells/essaline.sp
.include lock_logic.sp
.include lock_loads.sp

vdd vdd 0 {vdd}

* ctrl's outputs in power-down through its output drivers: pd and pdph high,
* en, preset and refon low, band 4 and N = 8 held. The drivers are the logic's, whose
* leakage the command bench adds from the Liberty views, so they and the lane
* loads have supplies of their own and vdd carries the analog blocks alone.
vlogic vlogic 0 {vdd}
vpdb pdb 0 0
vpresetb presetb 0 {vdd}
venb enb 0 {vdd}
vband2b band2b 0 0
vband1b band1b 0 {vdd}
vband0b band0b 0 {vdd}
vn3b n3b 0 0
vn2b n2b 0 {vdd}
vn1b n1b 0 {vdd}
vn0b n0b 0 {vdd}
xpd pdb pd vlogic 0 lock_driver
vpdphb pdphb 0 0
xpdph pdphb pdph vlogic 0 lock_driver
vrefonb refonb 0 {vdd}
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

* Reference at 100 MHz. It stays low until its first edge at 5 ns, which
* only the run with the reference running reaches. refon low closes refbuf's
* gate, so refi rests low.
vrefsource refsource 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rref refsource ref 200

xpll ref ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refi fb q band2 band1 band0 n3 n2 n1 n0 preset en pd pdph refon vdd 0 essaline
vlane vlane 0 {vdd}
xlanes ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vlane 0 lock_lanes

* The detector's output latches are bistable, and the operating point alone
* stops at their metastable point, which no real circuit holds. So they are
* set with .ic for the operating point that starts each transient and then
* released, while every dynamic node, the armed nodes and the reset included,
* starts from its leakage balance. held picks the state that power-down
* leaves: 0 with both sides reset, 1 with up held, as after the last
* reference edges once fb has stopped.
.param held=0
.ic v(xpll.xcontrol.xpfd.yu)={vdd*(1-held)} v(xpll.xcontrol.xpfd.yut)={vdd*(1-held)} v(xpll.xcontrol.xpfd.yui)={vdd*held}
.ic v(xpll.xcontrol.xpfd.yd)={vdd} v(xpll.xcontrol.xpfd.ydt)={vdd} v(xpll.xcontrol.xpfd.ydi)=0

* The keeper on qb in the monitor sampler is a latch too, and is set the same
* way, qb low with kept=0 and high with kept=1. The command bench runs each
* detector state with each of these. The divider's qb need no setting: pd
* holds each of them low.
.param kept=0
.ic v(xpll.xcontrol.xmonitor.qb)={vdd*kept} v(q)={vdd*(1-kept)}

* The default gmin puts 1 pS across every junction, which at -40 C outweighs
* the devices' own leakage. 1e-14 S converges at every corner. Every node that
* gates a device is driven or kept in power-down, so gmin adds only its own
* conduction: against 1e-18 S, 1e-14 S reads the same at 105 C and 0.04 nA
* more at -40 C, where 1e-18 S fails at tt and ss after minutes of stepping.
.options method=trap gmin=1e-14
.end
