* settled cycle: a snapshot of the vco with its loaded phase buffers, for every
* deck that holds the vco (as xvco) and essaline_clock (as xclock)
* Taken 60.16 ns into a nominal 80 ns run of the spacing bench at tt (band 4,
* vc 0.918 V) with the power-down phase buffers, started from the snapshot
* before them, whose coupled nodes sat 25 mV above the new buffers' bias. The
* phase buffers' coupled nodes (a) are held as well, because from the
* operating point they need about 60 ns to reach their bias. Their first
* inverter outputs (b) are held too, and the instant is one at which every b
* is within 100 mV of a rail. With b left to the operating point, a buffer
* whose b is mid-edge in the snapshot starts with the wrong charge on a
* through the gate-drain capacitance, and its spacings drift by up to 1 ps
* over tens of ns. With every b near a rail, no c, out or aux rests near
* mid-rail at the operating point, which at ff stalls the solver. At ss and
* ff the same snapshot leaves the spacings moving by about 0.5 ps over the
* record, inside the bench's 1 ps check. A snapshot for each corner would need
* .if on the supply, which makes ngspice fail on the kit's parameters.
* b0 is low, so the divider's clock is low at the operating point. With it
* high, the operating point takes over a thousand gmin steps, about as long as
* the cycles it saves.
.ic v(p0)=-0.0010 v(p1)=0.0013 v(p2)=0.3827 v(p3)=1.0434 v(p4)=1.0798 v(p5)=0.8939 v(p6)=0.2694 v(p7)=-0.0283
.ic v(xvco.vring)=1.1140
.ic v(xclock.xph0.a)=1.4277 v(xclock.xph1.a)=1.2743 v(xclock.xph2.a)=0.7505 v(xclock.xph3.a)=0.4845
.ic v(xclock.xph4.a)=0.4972 v(xclock.xph5.a)=0.4848 v(xclock.xph6.a)=0.7909 v(xclock.xph7.a)=1.3813
.ic v(xclock.xph0.b)=0.0048 v(xclock.xph1.b)=0.0238 v(xclock.xph2.b)=1.7615 v(xclock.xph3.b)=1.7810
.ic v(xclock.xph4.b)=1.7832 v(xclock.xph5.b)=1.7003 v(xclock.xph6.b)=0.0993 v(xclock.xph7.b)=0.0040
