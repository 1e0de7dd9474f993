div bench: ratio, fb pulse, clock-to-fb delay, power and clock load
.param fmhz=1600 nsel=8 icq=0 icall=0
.param tper={1u/fmhz}

* supplies, div alone on vddiv
vddiv vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* static n code
vn3 n3 0 {vdd*floor(nsel/8)}
vn2 n2 0 {vdd*(floor(nsel/4)-2*floor(nsel/8))}
vn1 n1 0 {vdd*(floor(nsel/2)-2*floor(nsel/4))}
vn0 n0 0 {vdd*(nsel-2*floor(nsel/2))}

* clock source
vclk src 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})

* Stand-in for the phbuf aux driver, a kit inverter. vclkdiv and vclkdum
* sense the current into each clock pin.
rsrcdiv src gdiv 200
xdrvpdiv clkd gdiv vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xdrvndiv clkd gdiv 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
cw_clkd clkd 0 5f
vclkdiv clkd clk 0
rsrcdum src gdum 200
xdrvpdum clkdum gdum vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xdrvndum clkdum gdum 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
cw_clkdum clkdum 0 5f
vclkdum clkdum clkx 0

* devices under test
xdiv clk n3 n2 n1 n0 fb 0 vdd 0 div
xdum clkx vdrv 0 div_dummy

* fb load: the pfd's fb input is a refbuf copy, stood in for by a kit
* inverter (nmos w=1, pmos w=2) with 10 fF, and the logic's fb counter
* clock entry is 20 fF
xldp fbl fb vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xldn fbl fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
cldpfd fbl 0 10f
cldlogic fb 0 20f
cw_fb fb 0 5f

* Start state. icall = 0 loads q[3:0] = icq into every flop, inner nodes
* consistent; icall = 1 or 2 sets every inner node to vdd or to 0.
.param icv0={icall==0 ? vdd*(icq-2*floor(icq/2)) : (icall==1 ? vdd : 0)}
.param icv1={icall==0 ? vdd*(floor(icq/2)-2*floor(icq/4)) : (icall==1 ? vdd : 0)}
.param icv2={icall==0 ? vdd*(floor(icq/4)-2*floor(icq/8)) : (icall==1 ? vdd : 0)}
.param icv3={icall==0 ? vdd*floor(icq/8) : (icall==1 ? vdd : 0)}
.param icb0={icall==0 ? vdd-icv0 : icv0}
.param icb1={icall==0 ? vdd-icv1 : icv1}
.param icb2={icall==0 ? vdd-icv2 : icv2}
.param icb3={icall==0 ? vdd-icv3 : icv3}
.ic v(xdiv.q0)={icv0} v(xdiv.xff0.y)={icv0} v(xdiv.qb0)={icb0} v(xdiv.xff0.x)={icb0}
.ic v(xdiv.q1)={icv1} v(xdiv.xff1.y)={icv1} v(xdiv.qb1)={icb1} v(xdiv.xff1.x)={icb1}
.ic v(xdiv.q2)={icv2} v(xdiv.xff2.y)={icv2} v(xdiv.qb2)={icb2} v(xdiv.xff2.x)={icb2}
.ic v(xdiv.q3)={icv3} v(xdiv.xff3.y)={icv3} v(xdiv.qb3)={icb3} v(xdiv.xff3.x)={icb3}

* trtol below the default keeps the steps short on the edges at 250 MHz,
* where the step cap of a hundredth of a period would blur the delay
.options method=trap trtol=0.5

.control
set num_threads=1

* cases: clock in MHz, N, icq and icall
compose cf values 1600 1600 1600 1600 1600 250 250 250 250 250 800 800 800 800 800 1600 1600 1600 1600 1600 1600 1600 1600 1600 1600 1600 1600 1600
compose cn values 4 5 6 7 8 4 5 6 7 8 4 5 6 7 8 4 5 6 7 8 5 8 6 6 8 8 8 8
compose cq values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 2 5 2 4 5 9
compose ca values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 2 2 0 0 0 0 0 0
let dlo1600 = 1e6
let dhi1600 = 0
let dlo800 = 1e6
let dhi800 = 0
let dlo250 = 1e6
let dhi250 = 0
let i = 0
foreach tag n4_f1600 n5_f1600 n6_f1600 n7_f1600 n8_f1600 n4_f250 n5_f250 n6_f250 n7_f250 n8_f250 n4_f800 n5_f800 n6_f800 n7_f800 n8_f800 n4_ones n5_ones n6_ones n7_ones n8_ones n5_zeros n8_zeros n6_q2 n6_q5 n8_q2 n8_q4 n8_q5 n8_q9
  let fv = cf[i]
  let nv = cn[i]
  let qv = cq[i]
  let av = ca[i]
  alterparam fmhz = $&fv
  alterparam nsel = $&nv
  alterparam icq = $&qv
  alterparam icall = $&av
  reset
  let tp = 1e-6/fv
  let tstop = (24+5*nv)*tp
  let tmax = tp/100
  tran $&tmax $&tstop 0 $&tmax > /dev/null
  let vh = v(vdd)[0]/2

* four fb periods after 24 clocks of settling
  let tw = 24*tp
  meas tran t1 when v(fb)=$&vh rise=1 td=$&tw > /dev/null
  meas tran t2 when v(fb)=$&vh rise=2 td=$&tw > /dev/null
  meas tran t3 when v(fb)=$&vh rise=3 td=$&tw > /dev/null
  meas tran t4 when v(fb)=$&vh rise=4 td=$&tw > /dev/null
  meas tran t5 when v(fb)=$&vh rise=5 td=$&tw > /dev/null
  meas tran tf when v(fb)=$&vh fall=1 td=$&t1 > /dev/null
  let ratio = (t5-t1)/(4*tp)
  let p1 = (t2-t1)/tp
  let p2 = (t3-t2)/tp
  let p3 = (t4-t3)/tp
  let p4 = (t5-t4)/tp
  let spread = abs(p1-ratio)+abs(p2-ratio)+abs(p3-ratio)+abs(p4-ratio)
  if spread > 0.05
    echo "uneven fb periods in $tag" $&p1 $&p2 $&p3 $&p4
    let ratio = 0
  end
  let ratio = floor(ratio*1000+0.5)/1000
  echo "ratio_$tag = $&ratio"

* pulse widths, and delay from the clock edge that launched t1, searched
* one period back since the delay stays well below 625 ps
  let highps = (tf-t1)*1e12
  let lowps = (t2-tf)*1e12
  let tc = t1-tp
  meas tran tclk when v(clk)=$&vh rise=1 td=$&tc > /dev/null
  let delayps = (t1-tclk)*1e12
  if ca[i] + cq[i] = 0
    echo "fb_high_ps_$tag = $&highps"
    echo "fb_low_ps_$tag = $&lowps"
    echo "delay_ps_$tag = $&delayps"
    if fv = 1600
      let dlo1600 = min(dlo1600,delayps)
      let dhi1600 = max(dhi1600,delayps)
    end
    if fv = 800
      let dlo800 = min(dlo800,delayps)
      let dhi800 = max(dhi800,delayps)
    end
    if fv = 250
      let dlo250 = min(dlo250,delayps)
      let dhi250 = max(dhi250,delayps)
    end
  end

* supply power over whole fb periods
  if fv = 800
    meas tran idd avg i(vddiv) from=$&t1 to=$&t5 > /dev/null
    let pwuw = -idd*v(vdd)[0]*1e6
    echo "power_uw_$tag = $&pwuw"
  end

* clock edge 20 to 80 %, and clock load from the charge on each rising
* clock edge over two fb periods
  if fv = 800
    if nv = 8
      let vlo = 0.4*vh
      let vhi = 1.6*vh
      meas tran trise trig v(clk) val=$&vlo rise=1 td=$&tw targ v(clk) val=$&vhi rise=1 td=$&tw > /dev/null
      let riseps = trise*1e12
      echo "clk_rise_ps = $&riseps"
      let qdiv = 0
      let qdum = 0
      let k = 0
      while k < 16
        let ta = tw+(k+0.5)*tp
        let tb = tw+(k+1)*tp
        meas tran qa integ i(vclkdiv) from=$&ta to=$&tb > /dev/null
        meas tran qb integ i(vclkdum) from=$&ta to=$&tb > /dev/null
        let qdiv = qdiv+qa
        let qdum = qdum+qb
        let k = k + 1
      end
      let cdiv = qdiv/16/v(vdd)[0]*1e15
      let cdum = qdum/16/v(vdd)[0]*1e15
      let cerr = 100*(cdum-cdiv)/cdiv
      echo "div_cin_ff = $&cdiv"
      echo "dummy_cin_ff = $&cdum"
      echo "cin_mismatch_pct = $&cerr"
    end
  end
  let i = i + 1
end

* delay spread over N at each clock
let spread = dhi1600-dlo1600
echo "delay_spread_ps_f1600 = $&spread"
let spread = dhi800-dlo800
echo "delay_spread_ps_f800 = $&spread"
let spread = dhi250-dlo250
echo "delay_spread_ps_f250 = $&spread"
.endc
.end
