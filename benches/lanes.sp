* lane loads: four sampler loads and 50 fF of route on each phase
* xa is the level that x holds in lanes 0 and 1 of every phase, xb in lanes 2 and 3:
* vlane where the sampler's d is low, vss where it is high.
.subckt lanes ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 xa xb vlane vss
xlane00 ph0 xa vlane vss sampler_load
xlane01 ph0 xa vlane vss sampler_load
xlane02 ph0 xb vlane vss sampler_load
xlane03 ph0 xb vlane vss sampler_load
xlane10 ph1 xa vlane vss sampler_load
xlane11 ph1 xa vlane vss sampler_load
xlane12 ph1 xb vlane vss sampler_load
xlane13 ph1 xb vlane vss sampler_load
xlane20 ph2 xa vlane vss sampler_load
xlane21 ph2 xa vlane vss sampler_load
xlane22 ph2 xb vlane vss sampler_load
xlane23 ph2 xb vlane vss sampler_load
xlane30 ph3 xa vlane vss sampler_load
xlane31 ph3 xa vlane vss sampler_load
xlane32 ph3 xb vlane vss sampler_load
xlane33 ph3 xb vlane vss sampler_load
xlane40 ph4 xa vlane vss sampler_load
xlane41 ph4 xa vlane vss sampler_load
xlane42 ph4 xb vlane vss sampler_load
xlane43 ph4 xb vlane vss sampler_load
xlane50 ph5 xa vlane vss sampler_load
xlane51 ph5 xa vlane vss sampler_load
xlane52 ph5 xb vlane vss sampler_load
xlane53 ph5 xb vlane vss sampler_load
xlane60 ph6 xa vlane vss sampler_load
xlane61 ph6 xa vlane vss sampler_load
xlane62 ph6 xb vlane vss sampler_load
xlane63 ph6 xb vlane vss sampler_load
xlane70 ph7 xa vlane vss sampler_load
xlane71 ph7 xa vlane vss sampler_load
xlane72 ph7 xb vlane vss sampler_load
xlane73 ph7 xb vlane vss sampler_load

croute0 ph0 vss 50f
croute1 ph1 vss 50f
croute2 ph2 vss 50f
croute3 ph3 vss 50f
croute4 ph4 vss 50f
croute5 ph5 vss 50f
croute6 ph6 vss 50f
croute7 ph7 vss 50f
.ends lanes
