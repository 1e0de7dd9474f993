* div_dummy: clock-pin load of div for the seven unused phase buffers
* These are the clock devices of the four flops of div with drain and source
* on their own rail, so their sizes must follow div_ff and div_ffm in div.
* In a flop, xmp2 has a channel only while d is low, and each Johnson stage is
* low half the time, so two of the four copies sit on vss, where they hold no
* channel. With all four on vdd, the aux outputs with dummies lag the one with
* the divider by 7 ps. This way they are within 1.5 ps of its mean edge.
.subckt div_dummy clk vdd vss
xmp2_0 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ first-stage clock pmos
xmp3_0 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ precharge
xmn3_0 vss clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ evaluate footer
xmn5_0 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ output latch foot
xmp2_1 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ first-stage clock pmos
xmp3_1 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ precharge
xmn3_1 vss clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ evaluate footer
xmn5_1 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ output latch foot
xmp2_2 vss clk vss vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ first-stage clock pmos, d high
xmp3_2 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ precharge
xmn3_2 vss clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ evaluate footer
xmn5_2 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ output latch foot
xmp2_3 vss clk vss vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ first-stage clock pmos, d high
xmp3_3 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ precharge
xmn3_3 vss clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ evaluate footer
xmn5_3 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ output latch foot
.ends div_dummy
