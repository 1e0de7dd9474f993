* model bench: phase detector reset pulse with coincident inputs
* Parameters from the bench: band, vc.

vdd vdd 0 {vdd}
ven en 0 {vdd}
vb2 band2 0 {vdd*floor(band/4)}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 band0 0 {vdd*(band-2*floor(band/2))}

* reference and divided clock, same source impedance and edges
vrefsource refsource 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref refsource ref 200
vfbsource fbsource 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rfb fbsource fb 200

* reference path, detector and pump as in the top
xrefbuf ref refi vdd vdd 0 refbuf
xpfd refi fb fbi up upb dn dnb pd vdd 0 pfd
xmonitor refi fbi q vdd 0 sampler
xcp up upb dn dnb ipump en vctrl vdd 0 cp
xlpf vctrl 0 0 lpf
xvco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd 0 vco

* the vco's phase buffers and divider, N = 8, lanes left off
vn3 n3 0 {vdd}
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0
vpd pd 0 0
xclock p7 p6 p5 p4 p3 p2 p1 p0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 fbring n3 n2 n1 n0 pd vdd 0 essaline_clock

* the top's logic and wire loads
clogic_refi refi 0 20f
clogic_fb fb 0 20f
cw_refi refi 0 5f
cw_fb fb 0 5f
cw_fbi fbi 0 5f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_ipump ipump 0 10f
cw_vctrl vctrl 0 10f
cw_q q 0 5f

* The ring and the phase buffers start from the settled cycle of the spacing
* bench, with each buffer's coupled node a and first output b held, so the
* operating point does not leave the buffers at their trip.
.ic v(vctrl)={vc} v(xlpf.vz)={vc}
.include settled_cycle.sp
* KLU takes about 15 % less analysis time here than the default solver,
* with the same time points. The .noise decks keep sparse, since KLU fails there.
.options method=trap klu

.control
tran 1p 42n 0 10p
wrdata model_pfd.txt v(up) v(dn)
quit
.endc
