* lock bench: lane loads on the eight phases
.include lanes.sp

* d low on every lane. The loads run from their own supply, so the loop's
* power leaves them out.
.subckt lock_lanes ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vlane vss
xlanes ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vlane vlane vlane vss lanes
.ends lock_lanes
