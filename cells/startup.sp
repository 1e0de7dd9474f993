* startup: holds vctrl at VDD/2 while preset is high, and at 0 V while pd is high
.subckt startup preset pd vctrl vdd vss

* divider
* The upper half stays on vdd when preset is released, so mid sits at vdd
* and the pass switch's gate is 0.7 V or more below both of its ends.
xrtop vdd mid vss sky130_fd_pr__res_high_po_1p41 l=4.2 $ 1.2 kohm, longer than the lower half by the bottom switch's resistance
xrbot mid bot vss sky130_fd_pr__res_high_po_1p41 l=4.0 $ 1.2 kohm, so 0.6 kohm from mid and 0.72 mA at tt
xmbot bot presetd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ under 80 ohm, small beside the halves

* pass switch
xmpass vctrl presetd mid vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1 $ low Vt, under 600 ohm at mid-rail at ss, 1.71 V, -40 C

* slow release
* presetd falls over about 10 ns, so the pass switch opens last and slowly.
* The divider then takes back most of the switches' channel charge, which
* would otherwise pull vctrl down by about 50 mV at release.
xmip presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ minimum
xmin presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 $ minimum
xmdp presetd presetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ long, so it leaks under a nanoamp at ff and 105 C once released
xmdn presetd presetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ weak and long, sets the slow fall

* power-down pull-down
* About 0.8 kohm at ss and 105 C, a twentieth of R1, so C2 drains at once and
* C1 through R1 alone (R1 C1 near 350 ns). The 0.5 um length keeps its leakage
* off vctrl to tens of pA at ff and 105 C, far below the pump's offset budget.
xmpd vctrl pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ low resistance beside R1, long for low leakage

cw_presetb presetb vss 2f
cw_presetd presetd vss 3f
cw_mid mid vss 3f
cw_bot bot vss 2f
.ends startup
