phase spacing, buffers alone: the eight phase buffers of one mismatch draw on the ring's recorded cycle
* The buffers are the first instances and in essaline_clock's order, so the
* kit gives them the same mismatch draw as spacing.sp gives xclock's.
vdd vdd 0 {vdd}
vpdph pdph 0 0
xph0 p0 p4 ph0 aux0 pdph vdd 0 phbuf
xph1 p1 p5 ph1 aux1 pdph vdd 0 phbuf
xph2 p2 p6 ph2 aux2 pdph vdd 0 phbuf
xph3 p3 p7 ph3 aux3 pdph vdd 0 phbuf
xph4 p4 p0 ph4 aux4 pdph vdd 0 phbuf
xph5 p5 p1 ph5 aux5 pdph vdd 0 phbuf
xph6 p6 p2 ph6 aux6 pdph vdd 0 phbuf
xph7 p7 p3 ph7 aux7 pdph vdd 0 phbuf

* Lumped loads in place of the lanes, the divider and its dummies. At tt
* they move no coupled node's settled bias by more than 0.02 mV, and the run
* takes a third of the time.
cl_ph0 ph0 0 60f
cl_ph1 ph1 0 60f
cl_ph2 ph2 0 60f
cl_ph3 ph3 0 60f
cl_ph4 ph4 0 60f
cl_ph5 ph5 0 60f
cl_ph6 ph6 0 60f
cl_ph7 ph7 0 60f
cl_aux0 aux0 0 30f
cl_aux1 aux1 0 30f
cl_aux2 aux2 0 30f
cl_aux3 aux3 0 30f
cl_aux4 aux4 0 30f
cl_aux5 aux5 0 30f
cl_aux6 aux6 0 30f
cl_aux7 aux7 0 30f

* The ring nodes replay the ring's cycle from the file that the bench writes
* into the run folder, one column a node after the time.
aring %vd([p0 0 p1 0 p2 0 p3 0 p4 0 p5 0 p6 0 p7 0]) ringcycle
.model ringcycle filesource (file="spacing_ring.txt" amploffset=[0 0 0 0 0 0 0 0]
+ amplscale=[1 1 1 1 1 1 1 1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.options method=trap
.end
