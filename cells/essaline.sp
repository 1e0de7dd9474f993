* essaline: loop top, analog blocks with the eight phase buffers
* The top is split into the control loop (reference path, pump, filter), the
* drawn vco, and the clock (buffers, divider), so that the lock bench can put a
* fitted oscillator in place of the vco and keep every other load.

.subckt essaline_control ref refi fb q vctrl ipump preset en pd refon vdd vss

* reference path and phase detector
xrefbuf ref refi refon vdd vss refbuf
xpfd refi fb fbi up upb dn dnb pd vdd vss pfd
xcp up upb dn dnb ipump en vctrl vdd vss cp
xlpf vctrl preset vss lpf
xstartup preset pd vctrl vdd vss startup

* monitor sampler, refi samples fbi
xmonitor refi fbi q vdd vss sampler

* The logic is not placed yet. Its clock entry on refi and its fb
* counter are estimated at 20 fF each.
clogic_refi refi vss 20f
clogic_fb fb vss 20f

* wire loads between blocks
cw_refi refi vss 5f
cw_fb fb vss 5f
cw_fbi fbi vss 5f
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
cw_q q vss 5f
cw_preset preset vss 5f
cw_en en vss 5f
cw_pd pd vss 5f
cw_refon refon vss 5f
.ends essaline_control


.subckt essaline_clock p7 p6 p5 p4 p3 p2 p1 p0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 fb n3 n2 n1 n0 pdph vdd vss

* phase buffers, ph[k] from stage k mod 4
xph0 p0 p4 ph0 aux0 pdph vdd vss phbuf
xph1 p1 p5 ph1 aux1 pdph vdd vss phbuf
xph2 p2 p6 ph2 aux2 pdph vdd vss phbuf
xph3 p3 p7 ph3 aux3 pdph vdd vss phbuf
xph4 p4 p0 ph4 aux4 pdph vdd vss phbuf
xph5 p5 p1 ph5 aux5 pdph vdd vss phbuf
xph6 p6 p2 ph6 aux6 pdph vdd vss phbuf
xph7 p7 p3 ph7 aux7 pdph vdd vss phbuf

* divider on phase 0, equal dummies on the others
xdiv aux0 n3 n2 n1 n0 fb pdph vdd vss div
xdummy1 aux1 vdd vss div_dummy
xdummy2 aux2 vdd vss div_dummy
xdummy3 aux3 vdd vss div_dummy
xdummy4 aux4 vdd vss div_dummy
xdummy5 aux5 vdd vss div_dummy
xdummy6 aux6 vdd vss div_dummy
xdummy7 aux7 vdd vss div_dummy

* wire loads between blocks
* The vco's own phase tracks are not alike. p7 and p0 couple by 2.07 fF where
* the other neighbours couple by 3.65 to 3.82 fF, five of the pairs three
* stages apart couple 0.12 to 0.18 fF less than the other three, and p1 to p7
* have 0.2 to 2.2 fF less to ground than p0. The routes from the vco to the
* buffers make up p7 to p0 to the other neighbours' mean, the five weaker
* three-apart pairs to the mean of the other three, and each node's ground to
* that of p0, so every phase node carries the same load whatever the buffer.
* The values follow the vco's extraction, so they must be taken again when the
* vco is redrawn.
cw_p7_p0 p7 p0 1.66f
cw_p0_p3 p0 p3 0.18f
cw_p1_p4 p1 p4 0.14f
cw_p2_p5 p2 p5 0.12f
cw_p6_p1 p6 p1 0.12f
cw_p7_p2 p7 p2 0.15f
cw_p0 p0 vss 5.00f
cw_p1 p1 vss 6.63f
cw_p2 p2 vss 6.94f
cw_p3 p3 vss 6.89f
cw_p4 p4 vss 6.89f
cw_p5 p5 vss 7.10f
cw_p6 p6 vss 7.18f
cw_p7 p7 vss 5.20f
cw_aux0 aux0 vss 5f
cw_aux1 aux1 vss 5f
cw_aux2 aux2 vss 5f
cw_aux3 aux3 vss 5f
cw_aux4 aux4 vss 5f
cw_aux5 aux5 vss 5f
cw_aux6 aux6 vss 5f
cw_aux7 aux7 vss 5f
cw_n3 n3 vss 5f
cw_n2 n2 vss 5f
cw_n1 n1 vss 5f
cw_n0 n0 vss 5f
* pdph runs past all eight buffers
cw_pdph pdph vss 10f
.ends essaline_clock


.subckt essaline ref ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 refi fb q band2 band1 band0 n3 n2 n1 n0 preset en pd pdph refon vdd vss
* pd powers the loop down (start-up pull-down, the detector's dummy header)
* and pdph the phase buffers and the divider. The logic releases pd with
* preset and pdph at the end of the preset state, once the ring runs.
xcontrol ref refi fb q vctrl ipump preset en pd refon vdd vss essaline_control
xvco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd vss vco
xclock p7 p6 p5 p4 p3 p2 p1 p0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 fb n3 n2 n1 n0 pdph vdd vss essaline_clock

* wire loads between blocks
cw_vctrl vctrl vss 10f
cw_ipump ipump vss 10f
cw_band2 band2 vss 5f
cw_band1 band1 vss 5f
cw_band0 band0 vss 5f
cw_pd pd vss 5f
cw_pdph pdph vss 5f
.ends essaline
