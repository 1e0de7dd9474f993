* pfd: fb input buffer and TSPC phase-frequency detector
.subckt pfd refi fb fbi up upb dn dnb pd vdd vss

* fb input buffer
* The copy of refbuf, its gate held open, gives fb the same delay as the
* reference pin. Outside the pfd, refi also carries the monitor sampler's
* clock and 20 fF of logic clock entry, and fbi the sampler's d input. The
* two sampler inputs have about the same gate area, so the dummy stands in
* for the logic entry. It is built from gates, not from a MIM plate, so that
* it follows the transistor corner as the logic does. With fbi high, the
* dummy's pfets leak 1 uA at ff and 105 C, so pd turns off a header above
* them.
xbuf fb fbi vdd vdd vss refbuf
xndum dum fbi vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 mult=4 m=4 $ clock inverter of the logic entry
xpdum dum fbi dumh vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 mult=4 m=4 $ 2x nmos, together about 20 fF
xhdum dumh pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1 $ header, high Vt, off in power-down; wide, so fbi's delay moves by 0.3 ps
cw_dum dum vss 1f
cw_dumh dumh vss 1f

* reference side, armed node
* au is precharged while refi and rst are both low, and yu falls on the rising
* edge of refi only while au is high. yu is restored only when rst clears au,
* so up holds through any number of refi edges until dn has been asserted too.
xpau1 au1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ two pmos in series, wide for a quick precharge after reset
xpau au refi au1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as xpau1
xnau au rst vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 $ fast clear, sets reset loop delay

* armed node keepers
* au floats high while up is held and refi is high, and low after a reset that
* ends with refi still high. The keepers act only in those two states, so they
* never fight the precharge.
xpkau au yu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak, holds au high while yu is low
xnkau au yu kau vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak, holds au low while yu and refi are high
xnkau2 kau refi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xnkau

* reference side, output node, low while up is asserted
xpyu yu au vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ wide, quick release of up on reset
xnyu1 yu refi yu1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ refi on top for the fast edge
xnyu2 yu1 au vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches xnyu1

* feedback side, same as reference side
xpad1 ad1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as xpau1
xpad ad fbi ad1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as xpau
xnad ad rst vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 $ same as xnau
xpkad ad yd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xpkau
xnkad ad yd kad vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xnkau
xnkad2 kad fbi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ same as xnkau2
xpyd yd ad vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ same as xpyu
xnyd1 yd fbi yd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as xnyu1
xnyd2 yd1 ad vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as xnyu2

* reset
* A nor of yu and yd drives rst directly. The loop through au and yu is long
* enough for both sources to turn fully on, and each added stage would widen
* the window in which an input edge is lost.
xprs1 rs1 yu vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ two in series, drives the four reset gates
xprs2 rst yd rs1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ same as xprs1
xnrs1 rst yu vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ parallel pull-down, ends the reset
xnrs2 rst yd vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ same as xnrs1

* up outputs
* An inverter on one side and an always-on transmission gate on the other,
* then an inverter each, so up and upb cross together. The weak cross-coupled
* pair aligns the crossings and is also the keeper of yu between edges.
xniu yui yu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ weak n, strong p, from offset sweep
xpiu yui yu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ strong p, from offset sweep
xntu yut vdd yu vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ transmission gate n, from offset sweep
xptu yut vss yu vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ transmission gate p, from offset sweep
xncu1 yut yui vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ weak, aligns the crossings
xpcu1 yut yui vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ equal to nmos, weak both ways
xncu2 yui yut vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as xncu1
xpcu2 yui yut vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as xpcu1
xnupb upb yui vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ sharp edges at the pump switch
xpupb upb yui vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ 2.5x nmos for equal edges
xnup up yut vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ sharp edges at switch and dummy
xpup up yut vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ 2.5x nmos for equal edges

* dn outputs, same as up
xnid ydi yd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as xniu
xpid ydi yd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as xpiu
xntd ydt vdd yd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ same as xntu
xptd ydt vss yd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ same as xptu
xncd1 ydt ydi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as xncu1
xpcd1 ydt ydi vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as xpcu1
xncd2 ydi ydt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as xncu2
xpcd2 ydi ydt vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as xpcu2
xndnb dnb ydi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xnupb
xpdnb dnb ydi vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ same as xpupb
xndn dn ydt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xnup
xpdn dn ydt vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1 $ same as xpup

* wire loads
cw_au1 au1 vss 1f
cw_au au vss 1f
cw_kau kau vss 1f
cw_yu yu vss 1f
cw_yu1 yu1 vss 1f
cw_ad1 ad1 vss 1f
cw_ad ad vss 1f
cw_kad kad vss 1f
cw_yd yd vss 1f
cw_yd1 yd1 vss 1f
cw_rs1 rs1 vss 1f
cw_rst rst vss 2f
cw_yui yui vss 1f
cw_yut yut vss 1f
cw_ydi ydi vss 1f
cw_ydt ydt vss 1f
.ends pfd
