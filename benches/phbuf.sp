* phbuf bench: one ring stage pair into its two phase buffers, loaded as in the IP
.options method=trap
.param vring=1.0 freq=800meg edge=150p

vdd vdd 0 {vdd}
vbuf vddb 0 {vdd}

* Stand-in for a ring stage: complementary 0 to vring swings with 150 ps
* edges behind the ring's 2 kohm node resistance.
vp ringp 0 pulse(0 {vring} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
vn ringn 0 pulse({vring} 0 0 {edge} {edge} {0.5/freq-edge} {1/freq})
rp ringp inp 2k
rn ringn inn 2k

* Each ring node carries one inp and one inn, so the buffer of the
* opposite phase sits on the same pair, fully loaded.
vpd pd 0 0
xdut inp inn out aux pd vddb 0 phbuf
xopp inn inp outo auxo pd vddb 0 phbuf

* out loads: four lane samplers and routing
xs0 out 0 q0 vdd 0 sampler
xs1 out 0 q1 vdd 0 sampler
xs2 out vdd q2 vdd 0 sampler
xs3 out vdd q3 vdd 0 sampler
cr_out out 0 50f
xs4 outo 0 q4 vdd 0 sampler
xs5 outo 0 q5 vdd 0 sampler
xs6 outo vdd q6 vdd 0 sampler
xs7 outo vdd q7 vdd 0 sampler
cr_outo outo 0 50f

* aux loads: a divider clock input and wire
xdiv aux vdd 0 0 0 fb 0 vdd 0 div
cw_fb fb 0 5f
cw_aux aux 0 5f
xdivo auxo vdd 0 0 0 fbo 0 vdd 0 div
cw_fbo fbo 0 5f
cw_auxo auxo 0 5f

* input charge of each pin, driven from ideal sources
vcp cinp 0 pulse(0 {vring} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
vcn cinn 0 pulse({vring} 0 0 {edge} {edge} {0.5/freq-edge} {1/freq})
xcin cinp cinn outc auxc pd vdd 0 phbuf
cl_outc outc 0 62f
xdivc auxc vdd 0 0 0 fbc 0 vdd 0 div
cw_fbc fbc 0 5f
cw_auxc auxc 0 5f

.control
set num_threads=1
set vringlist = ( 1.0 0.8 1.2 0.6 1.3 1.0 1.0 0.6 1.3 )
set freqlist = ( 800e6 800e6 800e6 800e6 800e6 400e6 1.6e9 400e6 1.6e9 )
set tags = ( nom v08 v12 v06 v13 f400 f1600 v06_f400 v13_f1600 )
set i = 1
repeat 9
  alterparam vring = $vringlist[$i]
  alterparam freq = $freqlist[$i]
  reset
  let per = 1/$freqlist[$i]

  * The coupled node starts from the operating point with inn at vring and
  * needs about 60 ns to reach its bias, so every run is measured after that.
  * settle_ps is the change of the rising delay over the next three cycles.
  let settle = ceil(60e-9/per)*per
  let tstop = settle + 6*per
  tran 0.5p $&tstop 0 5p
  let vh = 0.5*v(vdd)[0]
  let vlo = 0.1*v(vdd)[0]
  let vhi = 0.9*v(vdd)[0]
  let vd = v(inp) - v(inn)

  * Edges after settle. The delay can exceed half a period at 1.6 GHz, so the
  * duty cycle is taken from out alone.
  meas tran tcr when vd=0 rise=1 td=$&settle
  meas tran tor when v(out)=$&vh rise=1 td=$&tcr
  meas tran tcf when vd=0 fall=1 td=$&tcr
  meas tran tof when v(out)=$&vh fall=1 td=$&tcf
  meas tran thigh when v(out)=$&vh fall=1 td=$&tor
  meas tran tor2 when v(out)=$&vh rise=1 td=$&thigh
  meas tran tcr4 when vd=0 rise=4 td=$&settle
  meas tran tor4 when v(out)=$&vh rise=1 td=$&tcr4
  meas tran trise trig v(out) val=$&vlo rise=1 td=$&tcr targ v(out) val=$&vhi rise=1 td=$&tcr
  meas tran tfall trig v(out) val=$&vhi fall=1 td=$&tcf targ v(out) val=$&vlo fall=1 td=$&tcf
  let tavg = tcr + 4*per
  meas tran ibuf avg i(vbuf) from=$&tcr to=$&tavg
  meas tran iload avg i(vdd) from=$&tcr to=$&tavg

  let delay_rise_ps = (tor - tcr)*1e12
  let delay_fall_ps = (tof - tcf)*1e12
  let settle_ps = (tor4 - tcr4 - tor + tcr)*1e12
  let duty_pct = (thigh - tor)/(tor2 - tor)*100
  let rise_ps = trise*1e12
  let fall_ps = tfall*1e12
  let power_mw = -ibuf*v(vdd)[0]/2*1000
  echo "delay_rise_ps_$tags[$i] = $&delay_rise_ps"
  echo "delay_fall_ps_$tags[$i] = $&delay_fall_ps"
  echo "duty_pct_$tags[$i] = $&duty_pct"
  echo "settle_ps_$tags[$i] = $&settle_ps"
  echo "rise_ps_$tags[$i] = $&rise_ps"
  echo "fall_ps_$tags[$i] = $&fall_ps"
  echo "power_mw_$tags[$i] = $&power_mw"
  if $i eq 1
    let sampler_power_mw = -iload*v(vdd)[0]/8*1000
    let t1 = settle + per
    let t2 = settle + 1.5*per
    let t3 = settle + 2*per
    meas tran qinp integ i(vcp) from=$&t1 to=$&t2
    meas tran qinn integ i(vcn) from=$&t2 to=$&t3
    let cin_inp_ff = -qinp/$vringlist[$i]*1e15
    let cin_inn_ff = -qinn/$vringlist[$i]*1e15
    echo "sampler_power_mw = $&sampler_power_mw"
    echo "cin_inp_ff = $&cin_inp_ff"
    echo "cin_inn_ff = $&cin_inn_ff"
  end
  if $i eq 2
    set rise08 = "$&delay_rise_ps"
    set fall08 = "$&delay_fall_ps"
  end
  if $i eq 3
    let delay_shift_rise_ps = delay_rise_ps - $rise08
    let delay_shift_fall_ps = delay_fall_ps - $fall08
    echo "delay_shift_rise_ps = $&delay_shift_rise_ps"
    echo "delay_shift_fall_ps = $&delay_shift_fall_ps"
  end
  let j = $i + 1
  set i = "$&j"
end
.endc
.end
