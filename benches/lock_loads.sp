* lock bench: lane loads on the eight phases

* Four lane samplers and 50 fF of route on every phase. The samplers run
* from their own supply, so the loop's power leaves out their internal current.
.subckt lock_lanes ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vlane vss
xlane00 ph0 vss lane00 vlane vss sampler
xlane01 ph0 vss lane01 vlane vss sampler
xlane02 ph0 vss lane02 vlane vss sampler
xlane03 ph0 vss lane03 vlane vss sampler
xlane10 ph1 vss lane10 vlane vss sampler
xlane11 ph1 vss lane11 vlane vss sampler
xlane12 ph1 vss lane12 vlane vss sampler
xlane13 ph1 vss lane13 vlane vss sampler
xlane20 ph2 vss lane20 vlane vss sampler
xlane21 ph2 vss lane21 vlane vss sampler
xlane22 ph2 vss lane22 vlane vss sampler
xlane23 ph2 vss lane23 vlane vss sampler
xlane30 ph3 vss lane30 vlane vss sampler
xlane31 ph3 vss lane31 vlane vss sampler
xlane32 ph3 vss lane32 vlane vss sampler
xlane33 ph3 vss lane33 vlane vss sampler
xlane40 ph4 vss lane40 vlane vss sampler
xlane41 ph4 vss lane41 vlane vss sampler
xlane42 ph4 vss lane42 vlane vss sampler
xlane43 ph4 vss lane43 vlane vss sampler
xlane50 ph5 vss lane50 vlane vss sampler
xlane51 ph5 vss lane51 vlane vss sampler
xlane52 ph5 vss lane52 vlane vss sampler
xlane53 ph5 vss lane53 vlane vss sampler
xlane60 ph6 vss lane60 vlane vss sampler
xlane61 ph6 vss lane61 vlane vss sampler
xlane62 ph6 vss lane62 vlane vss sampler
xlane63 ph6 vss lane63 vlane vss sampler
xlane70 ph7 vss lane70 vlane vss sampler
xlane71 ph7 vss lane71 vlane vss sampler
xlane72 ph7 vss lane72 vlane vss sampler
xlane73 ph7 vss lane73 vlane vss sampler

croute0 ph0 vss 50f
croute1 ph1 vss 50f
croute2 ph2 vss 50f
croute3 ph3 vss 50f
croute4 ph4 vss 50f
croute5 ph5 vss 50f
croute6 ph6 vss 50f
croute7 ph7 vss 50f
.ends lock_lanes
