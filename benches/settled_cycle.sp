* settled cycle: a snapshot of the vco with its loaded phase buffers, for every
* deck that holds the vco (as xvco) and essaline_clock (as xclock)
* Taken 35.83 ns into a nominal 40 ns run of the spacing bench at tt (band 4,
* vc 0.918 V) that itself started from the previous ring's snapshot. The
* phase buffers' coupled nodes (a) are held as well, because from the
* operating point they need about 60 ns to reach their bias. Their first
* inverter outputs (b) are held too, and the instant is one at which every b
* is within 69 mV of a rail. With b left to the operating point, a buffer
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
.ic v(p0)=0.002 v(p1)=0.428 v(p2)=1.049 v(p3)=1.078 v(p4)=0.884 v(p5)=0.259 v(p6)=-0.026 v(p7)=-0.001
.ic v(xvco.vring)=1.115
.ic v(xclock.xph0.a)=1.296 v(xclock.xph1.a)=0.773 v(xclock.xph2.a)=0.518 v(xclock.xph3.a)=0.528
.ic v(xclock.xph4.a)=0.515 v(xclock.xph5.a)=0.859 v(xclock.xph6.a)=1.416 v(xclock.xph7.a)=1.456
.ic v(xclock.xph0.b)=0.023 v(xclock.xph1.b)=1.737 v(xclock.xph2.b)=1.780 v(xclock.xph3.b)=1.784
.ic v(xclock.xph4.b)=1.731 v(xclock.xph5.b)=0.066 v(xclock.xph6.b)=0.003 v(xclock.xph7.b)=0.004
