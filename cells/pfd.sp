* pfd: fb input buffer and TSPC phase-frequency detector
.subckt pfd refi fb fbi up upb dn dnb vdd vss

* fb input buffer
* The copy of refbuf gives fb the same delay as the reference pin. Outside the
* pfd, refi also drives 20 fF of logic clock entry and routing and the monitor
* sampler's clock, while fbi drives the sampler's d input. The two sampler inputs
* are about equal, so the dummy stands in for the 20 fF alone.
xbuf fb fbi vdd vss refbuf
xcdum fbi vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 21 fF, sampler clock is slightly larger

* reference side
* armed flag, set while refi is low, cleared by rst
xpau1 au1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two pmos in series, 2x minimum
xpau au refi au1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xpau1
xnau au rst vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ fast clear, sets reset loop delay
* nand of refi and armed flag, low while up is asserted
xpyu1 yu refi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ refi pull-up, not on the reset path
xpyu2 yu au vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ wide, quick release of up on reset
xnyu1 yu refi yu1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ refi on top for the fast edge
xnyu2 yu1 au vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches xnyu1

* feedback side, same as reference side
xpad1 ad1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xpau1
xpad ad fbi ad1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as xpau
xnad ad rst vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ same as xnau
xpyd1 yd fbi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xpyu1
xpyd2 yd ad vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ same as xpyu2
xnyd1 yd fbi yd1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xnyu1
xnyd2 yd1 ad vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ same as xnyu2

* reset
* nor of the two active-low flags, high while up and dn are both asserted
xprs1 rs1 yu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ two in series, about 3.5x nmos
xprs rsn yd rs1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ same as xprs1
xnrs1 rsn yu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
xnrs2 rsn yd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, parallel pull-down
* delay line against the dead zone
xndl1 dl1 rsn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, short channel keeps pulses short
xpdl1 dl1 rsn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x nmos for equal edges
xnrst rst dl1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ drives the four reset gates
xprst rst dl1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2x nmos for equal edges

* up outputs
* An inverter on one side and an always-on transmission gate on the other, then
* an inverter each, so up and upb cross together. The pump's up window runs
* between rising edges of up and upb and its dn window between falling edges of
* dnb and dn, so the inverter and gate paths were sized, with the latch, for the
* least pump offset over the corners rather than for equal delays alone.
xniu yui yu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ weak n, strong p, from offset sweep
xpiu yui yu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ strong p, from offset sweep
xntu yut vdd yu vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ transmission gate n, from offset sweep
xptu yut vss yu vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ transmission gate p, from offset sweep
* weak cross-coupled pair pulls the two crossings together
xncu1 yut yui vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ weak, only aligns the crossings
xpcu1 yut yui vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ equal to nmos, weak both ways
xncu2 yui yut vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as xncu1
xpcu2 yui yut vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ same as xpcu1
* drivers for the pump switches and their dummies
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

cw_au1 au1 vss 1f
cw_au au vss 1f
cw_yu yu vss 1f
cw_yu1 yu1 vss 1f
cw_ad1 ad1 vss 1f
cw_ad ad vss 1f
cw_yd yd vss 1f
cw_yd1 yd1 vss 1f
cw_rs1 rs1 vss 1f
cw_rsn rsn vss 1f
cw_dl1 dl1 vss 1f
cw_rst rst vss 2f
cw_yui yui vss 1f
cw_yut yut vss 1f
cw_ydi ydi vss 1f
cw_ydt ydt vss 1f
.ends pfd
