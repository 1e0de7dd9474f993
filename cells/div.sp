* div: TSPC Johnson divider, N = 4 to 8

* Positive-edge TSPC flip-flop. qb dips for a moment at a rising clock edge
* while y is still precharged high, so only q and the fb inverter, both skewed
* away from it, read qb. While the clock is held low, as in power-down,
* nothing else drives qb, and a qb resting near mid-rail puts q's inverter and
* the fb inverter into conduction (up to 43 uA at tt and -40 C), so pd holds
* qb low, which leaves q and fb low. A keeper would do the same but makes a
* running divider bistable at every flip-flop, and ngspice then finds no
* operating point for the decks that hold it. The clock can stop in any state
* before pd rises, so
* every pfet that can then sit off with the whole supply across it is high-Vt,
* widened where it drives an edge. At ss and 1.6 GHz this moves clock to fb
* from 271 ps to 341 ps.
.subckt div_ff d clk q qb pd vdd vss
xmp1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x nmos, two in series
xmp2 x clk s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ matches data pmos
xmn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
xmp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ precharge within half a cycle
xmn2 y x s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ 1.5x, y falls before qb dips far
xmn3 s2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ as wide as evaluate
xmp4 qb y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 nf=1 $ one device, high Vt and 1.3x wide, off in power-down whenever qb is low
xmn4 qb y s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series
xmn5 s3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ clocked foot
xmpd qb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, holds qb low in power-down, where the clock is low and xmn5 off
xmp5 q qb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ equal to nmos, low threshold; high Vt, off in power-down whenever q is low
xmn6 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ skewed low, ignores the qb dip
cw_s1 s1 vss 1f
cw_x x vss 1f
cw_s2 s2 vss 1f
cw_y y vss 1f
cw_s3 s3 vss 1f
cw_qb qb vss 1f
.ends div_ff

* flip-flop with q = a & (b | c) merged into its first stage
.subckt div_ffm a b c clk q qb pd vdd vss
xmpa s1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as in div_ff
xmpb s4 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ 1.5x, stacked with c
xmpc s1 c s4 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ 1.5x, stacked with b
xmp2 x clk s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as in div_ff
xmna x a s5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x, two in series
xmnb s5 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x, two in series
xmnc s5 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x, two in series
xmp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as in div_ff
xmn2 y x s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ as in div_ff
xmn3 s2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ as in div_ff
xmp4 qb y vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 nf=1 $ as in div_ff
xmn4 qb y s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as in div_ff
xmn5 s3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as in div_ff
xmpd qb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as in div_ff
xmp5 q qb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as in div_ff
xmn6 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as in div_ff
cw_s1 s1 vss 1f
cw_s4 s4 vss 1f
cw_s5 s5 vss 1f
cw_x x vss 1f
cw_s2 s2 vss 1f
cw_y y vss 1f
cw_s3 s3 vss 1f
cw_qb qb vss 1f
.ends div_ffm

* q0 is the Johnson feedback, q1 to q3 delay it by one clock each. The tap
* code a[3:1] picks 2, 3 or 4 stages and whether the last two are NORed (odd
* N). q2 takes q1 & (q0 | q2) instead of q1 to break the parasitic cycles of
* the even counts, so every start state reaches the N cycle within 13 clocks.
* fb is taken from qb1 through two inverters, and no qb1 load depends on n,
* so the clock-to-fb delay is the same for every N.
.subckt div clk n3 n2 n1 n0 fb pd vdd vss

* tap decode, n2 is not used
* codes below 8 divide by 4 + n[1:0], codes from 8 up by 8
xmda1p1 da1 n3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static, minimum for a nor; high Vt
xmda1p2 a1 n1 da1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static, minimum for a nor; high Vt
xmda1n1 a1 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static, minimum
xmda1n2 a1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static, minimum
xmdo1p1 do1 n1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static, minimum for a nor; high Vt
xmdo1p2 o1 n0 do1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static, minimum for a nor; high Vt
xmdo1n1 o1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static, minimum
xmdo1n2 o1 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static, minimum
xmda2p1 da2 n3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static, minimum for a nor; high Vt
xmda2p2 a2 o1 da2 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static, minimum for a nor; high Vt
xmda2n1 a2 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static, minimum
xmda2n2 a2 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static, minimum
xmdb3p2 b3 n1 db3 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static, minimum for an aoi; high Vt
xmdb3p3 b3 n0 db3 vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static, minimum for an aoi; high Vt
xmdb3p4 db3 n3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ static, minimum for an aoi; high Vt
xmdb3n1 b3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static, minimum
xmdb3n2 b3 n1 sb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static, minimum
xmdb3n3 sb3 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static, minimum
xmda3p a3 b3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static, minimum; high Vt
xmda3n a3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ static, minimum
cw_da1 da1 vss 1f
cw_a1 a1 vss 1f
cw_do1 do1 vss 1f
cw_o1 o1 vss 1f
cw_da2 da2 vss 1f
cw_a2 a2 vss 1f
cw_b3 b3 vss 1f
cw_db3 db3 vss 1f
cw_sb3 sb3 vss 1f
cw_a3 a3 vss 1f

* feedback d0 = !(a1 q1 | a2 q2 | a3 q3)
xmfn1 d0 q1 f1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x, two in series, tap nearest d0
xmfa1 f1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x, two in series
xmfn2 d0 q2 f2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x, two in series, tap nearest d0
xmfa2 f2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x, two in series
xmfn3 d0 q3 f3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x, two in series, tap nearest d0
xmfa3 f3 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x, two in series
xmfp1 g1 q1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ three in series, high Vt and 1.3x wide
xmfb1 g1 a1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ three in series, high Vt and 1.3x wide
xmfp2 g2 q2 g1 vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ three in series, high Vt and 1.3x wide
xmfb2 g2 a2 g1 vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ three in series, high Vt and 1.3x wide
xmfp3 d0 q3 g2 vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ three in series, high Vt and 1.3x wide
xmfb3 d0 a3 g2 vdd sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ three in series, high Vt and 1.3x wide
cw_f1 f1 vss 1f
cw_f2 f2 vss 1f
cw_f3 f3 vss 1f
cw_g1 g1 vss 1f
cw_g2 g2 vss 1f
cw_d0 d0 vss 1f

* johnson stages
xff0 d0 clk q0 qb0 pd vdd vss div_ff
xff1 q0 clk q1 qb1 pd vdd vss div_ff
xff2 q1 q0 q2 clk q2 qb2 pd vdd vss div_ffm
xff3 q2 clk q3 qb3 pd vdd vss div_ff
cw_q0 q0 vss 1f
cw_q1 q1 vss 1f
cw_q2 q2 vss 1f
cw_q3 q3 vss 1f

* fb driver
xmbp1 fbb qb1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ skewed low, ignores the qb1 dip; high Vt, off in power-down whenever fbb is low
xmbn1 fbb qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ fast fall sets the fb rise
xmbp2 fb fbb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 nf=1 $ fast edges into 40 fF, high Vt and 1.4x wide, off in power-down whenever fb is low
xmbn2 fb fbb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ fast edges into 40 fF
cw_fbb fbb vss 1f
.ends div
