edge stages: every refbuf and phbuf stage on its own, its input held by a source
* Each stage has an instance of its own in which the node ahead of it is
* held, so that its output noise is its own and not the gained-up noise of
* the stages before it. The bench sweeps each held node to find the stage's
* trip and then runs .noise there.

vdd vdd 0 {vdd}

* refbuf loads: the pfd and sampler clock inputs (about 13 fF), 20 fF of logic
* entry and 5 fF of wire, as a capacitor because dynamic gates held at
* mid-rail stall the operating point
* With its input held near mid-rail, the gate's enable latch is bistable,
* so its enable is held open, as it is whenever the loop runs.
vin_rb1 in_rb1 0 dc 0 ac 1
xrb1 in_rb1 refi_rb1 vdd vdd 0 refbuf
ven_rb1 xrb1.en 0 {vdd}
cload_rb1 refi_rb1 0 38f
xrb2 0 refi_rb2 vdd vdd 0 refbuf
vin_rb2 xrb2.mid 0 dc 0 ac 1
cload_rb2 refi_rb2 0 38f

* phbuf loads: four sampler clocks (about 18 fF) and 50 fF of route, the
* divider dummy on aux. The first stage is held at its coupled input a, so
* the feedback resistor's own noise, about 0.17 mV rms in all and mostly
* below 12 MHz, is left out of the edge.
xpa 0 0 out_pa aux_pa 0 vdd 0 phbuf
vin_pa xpa.a 0 dc 0 ac 1
cload_pa out_pa 0 68f
caux_pa aux_pa 0 10f
xpb 0 0 out_pb aux_pb 0 vdd 0 phbuf
vin_pb xpb.b 0 dc 0 ac 1
cload_pb out_pb 0 68f
caux_pb aux_pb 0 10f
xpc 0 0 out_pc aux_pc 0 vdd 0 phbuf
vin_pc xpc.c 0 dc 0 ac 1
cload_pc out_pc 0 68f
caux_pc aux_pc 0 10f

.options sparse
.end
