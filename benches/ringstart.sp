ring start from the common-mode state, the vco with its phase buffers
* Stages 0 and 2 start with both outputs high and stages 1 and 3 with both
* low, the static state an even ring could hold. The ring must still start.
.param code=0
vdd vdd 0 {vdd}
* preset level on vctrl through the start-up circuit's source impedance
vcsource vcsource 0 {vdd/2}
rcsource vcsource vctrl 2k
vband0 band0 0 {vdd*(code-2*floor(code/2))}
vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband2 band2 0 {vdd*floor(code/4)}
xvco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd 0 vco
vpump ipump 0 {vdd/2}
vpd pd 0 0
xph0 p0 p4 ph0 aux0 pd vdd 0 phbuf
xph1 p1 p5 ph1 aux1 pd vdd 0 phbuf
xph2 p2 p6 ph2 aux2 pd vdd 0 phbuf
xph3 p3 p7 ph3 aux3 pd vdd 0 phbuf
xph4 p4 p0 ph4 aux4 pd vdd 0 phbuf
xph5 p5 p1 ph5 aux5 pd vdd 0 phbuf
xph6 p6 p2 ph6 aux6 pd vdd 0 phbuf
xph7 p7 p3 ph7 aux7 pd vdd 0 phbuf
* four lane clock loads and 50 fF of route stand in as 80 fF a phase here
cl0 ph0 0 80f
cl1 ph1 0 80f
cl2 ph2 0 80f
cl3 ph3 0 80f
cl4 ph4 0 80f
cl5 ph5 0 80f
cl6 ph6 0 80f
cl7 ph7 0 80f
xd0 aux0 vdd 0 div_dummy
xd1 aux1 vdd 0 div_dummy
xd2 aux2 vdd 0 div_dummy
xd3 aux3 vdd 0 div_dummy
xd4 aux4 vdd 0 div_dummy
xd5 aux5 vdd 0 div_dummy
xd6 aux6 vdd 0 div_dummy
xd7 aux7 vdd 0 div_dummy

* wire loads between blocks
cw_p0 p0 0 5f
cw_p1 p1 0 5f
cw_p2 p2 0 5f
cw_p3 p3 0 5f
cw_p4 p4 0 5f
cw_p5 p5 0 5f
cw_p6 p6 0 5f
cw_p7 p7 0 5f
cw_vctrl vctrl 0 10f
cw_ipump ipump 0 10f

.ic v(p0)=1.2 v(p4)=1.2 v(p2)=1.2 v(p6)=1.2 v(p1)=0 v(p5)=0 v(p3)=0 v(p7)=0 v(xvco.vring)=1.2
.options method=trap
.control
set num_threads=1
let worst = 1000
foreach band 0 7
  alterparam code=$band
  reset
  tran 5p 50n 0 20p uic
  let vd = v(p0)-v(p4)
  let first = -1
  let last = -1
  meas tran first when vd=0 rise=1 td=30n
  meas tran last when vd=0 rise=4 td=30n
  if first > 0 and last > first
    let cycles = 3
  else
    let cycles = 0
  end
  echo "start_band$band = $&cycles"
  if cycles < worst
    let worst = cycles
  end
end
echo "started_cycles = $&worst"
.endc
.end
