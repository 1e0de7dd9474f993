* cp: current-steering charge pump with a dump-node follower
.subckt cp up upb dn dnb ipump en vctrl vdd vss

* enable
xnenb enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, drives one clamp gate
xpenb enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ 2x nmos for equal edges
xnens nb0 en ipump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ opens ipump, low drop at 18 uA
* with en low, both mirrors and the follower are held off
xnoff nb0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum, static clamp on nb0
xpoff pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ small static clamp on pb

* reference diode
xnref nb0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ long for output resistance, vgs near 0.75 V

* up mirror
xnpb pb nb0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1:1 with the reference diode
xpref pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 nf=1 $ low vdsat, 0.5 V headroom at window top
xpsrc sp pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 nf=1 $ 1:1 with xpref

xnsrc sn nb0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ down source, 1:1 with the reference diode

* up steering pair
xpupo vctrl upb sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small, low charge injection
xpupd dump up sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same size as xpupo, dump side
xpupx vctrl up vctrl vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ half-size dummy, takes back switch charge

* down steering pair
xndno vctrl dn sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ small, low charge injection
xndnd dump dnb sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 $ same size as xndno, dump side
xndnx vctrl dnb vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ half-size dummy, takes back switch charge

* dump follower
* Holds the idle sources at vctrl, so no charge is shared when they are switched.
xntail tail nb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ half the reference current
* wide pair near weak inversion, leaves the tail 0.1 V at vctrl = 0.7 V
xnina oa vctrl tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ wide, near weak inversion
xninb dump dump tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matches xnina
* lvt load, the standard pfet would leave the pair no headroom at vctrl = 1.2 V
xpla oa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ low-Vt, 1:1 mirror load
xplb dump oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 1:1 with xpla
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ absorbs idle current while one pair conducts alone

cw_enb enb vss 1f
cw_nb0 nb0 vss 2f
cw_pb pb vss 2f
cw_sp sp vss 1f
cw_sn sn vss 1f
cw_dump dump vss 2f
cw_tail tail vss 1f
cw_oa oa vss 1f
.ends cp
