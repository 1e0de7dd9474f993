* cp: current-steering charge pump with a dump-node follower
.subckt cp up upb dn dnb ipump en vctrl vdd vss

* enable
xnenb enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xpenb enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* opens the reference input, low drop at 18 uA
xnens nb0 en ipump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* with en low, both mirrors and the follower are held off
xnoff nb0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xpoff pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1

* reference diode
* long channel for output resistance, vgs near 0.75 V
xnref nb0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* up mirror
xnpb pb nb0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* wide for low saturation voltage, headroom 0.5 V at the top of the window
xpref pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 nf=1
xpsrc sp pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 nf=1

* down source, 1:1 with the reference diode
xnsrc sn nb0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* up steering pair
* small switches, low charge injection
xpupo vctrl upb sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xpupd dump up sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* half-size dummy, takes back the switch charge
xpupx vctrl up vctrl vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* down steering pair
xndno vctrl dn sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xndnd dump dnb sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* half-size dummy, takes back the switch charge
xndnx vctrl dnb vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* dump follower
* Holds the idle sources at vctrl, so no charge is shared when they are switched.
* half the reference current
xntail tail nb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* wide pair near weak inversion, leaves the tail 0.1 V at vctrl = 0.7 V
xnina oa vctrl tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xninb dump dump tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* lvt load, the standard pfet would leave the pair no headroom at vctrl = 1.2 V
xpla oa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xplb dump oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* absorbs the idle currents while one switch pair is on alone
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

cw_enb enb vss 1f
cw_nb0 nb0 vss 2f
cw_pb pb vss 2f
cw_sp sp vss 1f
cw_sn sn vss 1f
cw_dump dump vss 2f
cw_tail tail vss 1f
cw_oa oa vss 1f
.ends cp
