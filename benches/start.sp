vco start from the ring's common-mode state, with its eight loaded phase buffers
* Stages 0 and 2 start with both outputs high and stages 1 and 3 with both
* low, the static state an even ring could hold. The vco must still start.
.param code=0
vdd vdd 0 {vdd}

* preset level on vctrl through the start-up circuit's source impedance
vcsource vcsource 0 {vdd/2}
rcsource vcsource vctrl 2k
vband0 band0 0 {vdd*(code-2*floor(code/2))}
vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband2 band2 0 {vdd*floor(code/4)}
vpump ipump 0 {vdd/2}

xvco vctrl band2 band1 band0 ipump p7 p6 p5 p4 p3 p2 p1 p0 vdd 0 vco

* The loads are the loop's schematic cells with their estimated wire loads.
* They are not blocks of this configuration, which judges the drawn vco alone.
.include $ROOT/cells/phbuf.sp
.include $ROOT/cells/sampler.sp
.include $ROOT/cells/div_dummy.sp

* phase buffers, ph[k] from stage k mod 4
vpd pd 0 0
xph0 p0 p4 ph0 aux0 pd vdd 0 phbuf
xph1 p1 p5 ph1 aux1 pd vdd 0 phbuf
xph2 p2 p6 ph2 aux2 pd vdd 0 phbuf
xph3 p3 p7 ph3 aux3 pd vdd 0 phbuf
xph4 p4 p0 ph4 aux4 pd vdd 0 phbuf
xph5 p5 p1 ph5 aux5 pd vdd 0 phbuf
xph6 p6 p2 ph6 aux6 pd vdd 0 phbuf
xph7 p7 p3 ph7 aux7 pd vdd 0 phbuf

* four sampler clocks and 50 fF of route on each out, data at both levels
xs00 ph0 0 q00 vdd 0 sampler
xs01 ph0 0 q01 vdd 0 sampler
xs02 ph0 vdd q02 vdd 0 sampler
xs03 ph0 vdd q03 vdd 0 sampler
xs10 ph1 0 q10 vdd 0 sampler
xs11 ph1 0 q11 vdd 0 sampler
xs12 ph1 vdd q12 vdd 0 sampler
xs13 ph1 vdd q13 vdd 0 sampler
xs20 ph2 0 q20 vdd 0 sampler
xs21 ph2 0 q21 vdd 0 sampler
xs22 ph2 vdd q22 vdd 0 sampler
xs23 ph2 vdd q23 vdd 0 sampler
xs30 ph3 0 q30 vdd 0 sampler
xs31 ph3 0 q31 vdd 0 sampler
xs32 ph3 vdd q32 vdd 0 sampler
xs33 ph3 vdd q33 vdd 0 sampler
xs40 ph4 0 q40 vdd 0 sampler
xs41 ph4 0 q41 vdd 0 sampler
xs42 ph4 vdd q42 vdd 0 sampler
xs43 ph4 vdd q43 vdd 0 sampler
xs50 ph5 0 q50 vdd 0 sampler
xs51 ph5 0 q51 vdd 0 sampler
xs52 ph5 vdd q52 vdd 0 sampler
xs53 ph5 vdd q53 vdd 0 sampler
xs60 ph6 0 q60 vdd 0 sampler
xs61 ph6 0 q61 vdd 0 sampler
xs62 ph6 vdd q62 vdd 0 sampler
xs63 ph6 vdd q63 vdd 0 sampler
xs70 ph7 0 q70 vdd 0 sampler
xs71 ph7 0 q71 vdd 0 sampler
xs72 ph7 vdd q72 vdd 0 sampler
xs73 ph7 vdd q73 vdd 0 sampler
croute0 ph0 0 50f
croute1 ph1 0 50f
croute2 ph2 0 50f
croute3 ph3 0 50f
croute4 ph4 0 50f
croute5 ph5 0 50f
croute6 ph6 0 50f
croute7 ph7 0 50f

* one divider clock input on each aux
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
cw_aux0 aux0 0 5f
cw_aux1 aux1 0 5f
cw_aux2 aux2 0 5f
cw_aux3 aux3 0 5f
cw_aux4 aux4 0 5f
cw_aux5 aux5 0 5f
cw_aux6 aux6 0 5f
cw_aux7 aux7 0 5f
cw_vctrl vctrl 0 10f
cw_ipump ipump 0 10f

* The state is held through the operating point and released at 0, not set
* with uic, because uic also starts the converter's gates at 0 V and its first
* step lifts vring above vdd.
.ic v(p0)=1.2 v(p4)=1.2 v(p2)=1.2 v(p6)=1.2 v(p1)=0 v(p5)=0 v(p3)=0 v(p7)=0 v(xvco.vring)=1.2
.options method=trap

.control
set num_threads=1
let worst = 1000
foreach band 0 7
  alterparam code=$band
  reset
  tran 5p 50n 0 20p

  * Rising crossings of p0 - p4 through +0.25 V after 30 ns. A ring held in
  * the common-mode state sits near 0 V differential, where a zero threshold
  * would count numerical noise as edges.
  let vd = v(p0) - v(p4)
  let points = length(vd)
  let above = vd gt 0.25
  let late = time gt 30n
  let rising = above[1,points-1] * (1 - above[0,points-2]) * late[1,points-1]
  let rises = mean(rising) * (points - 1)
  let cycles = rises - 1
  if cycles < 0
    let cycles = 0
  end
  echo "cycles_band$band = $&cycles"
  if cycles < worst
    let worst = cycles
  end
end
echo "started_cycles = $&worst"
.endc
.end
