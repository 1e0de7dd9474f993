* startup: holds vctrl at VDD/2 while preset is high
.subckt startup preset vctrl vdd vss

* preset inverter
xmip presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum
xmin presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 $ minimum

* two-PMOS divider, each in its own well so both see the same body bias
xmtop top presetb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ switch, drop under 20 mV
xmp1 mid mid top top sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ low Vt, 0.9 V is enough to conduct
xmp2 bot bot mid mid sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ equal to the upper half
xmbot bot preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ switch, drop under 20 mV

* transmission gate onto vctrl
xmtn vctrl preset mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ about 1 kohm at mid-rail
xmtp vctrl presetb mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matches the nmos

cw_presetb presetb vss 2f
cw_top top vss 1f
cw_mid mid vss 2f
cw_bot bot vss 1f
.ends startup
