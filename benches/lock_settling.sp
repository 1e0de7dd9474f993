* lock bench: settling run, the logic through d_cosim with the fitted vco and divider
* The bench includes the fit's tables (lock_vco_tables) and the lock_ctrl model line.
.include ../cells/essaline.sp
.include lock_logic.sp
.include lock_standin.sp
.param ref_delay=3n reset_assert=2n release=50n settling_limit=6.05u lock_tail=1u cvctrl=0.13p

vdd vdd 0 {vdd}

* reference and reset
vrefsource refsource 0 pulse(0 {vdd} {ref_delay} 100p 100p 4.9n 10n)
rref refsource ref 200
* Reset is asserted by a falling edge after the start, because an
* asynchronous reset that is low from time zero never triggers in Verilator.
vrstsource rstsource 0 pwl(0 {vdd} {reset_assert} {vdd} {reset_assert+100p} 0 {release} 0 {release+100p} {vdd})
rrst rstsource rst_n 200
cw_rst_n rst_n 0 5f

xcontrol ref refi fb q vctrl ipump preset en pd refon vdd 0 essaline_control
xlogic rst_n refi fb q lock en preset pd pdph refon band2 band1 band0 n3 n2 n1 n0 vdd 0 lock_logic
cw_lock lock 0 5f

* fitted vco and divider, with the top's wire loads between them and the rest
xvco vctrl band2 band1 band0 ipump theta vdd 0 lock_vco
xdivide theta n3 n2 n1 n0 pdph fb 0 lock_divider
* the eight buffers' headers and pd inverters and the divider, which the stand-in replaces
cw_pdph pdph 0 0.4p
cw_vctrl vctrl 0 10f
cw_ipump ipump 0 10f
cw_band2 band2 0 5f
cw_band1 band1 0 5f
cw_band0 band0 0 5f

.ic v(vctrl)={vdd/2} v(xcontrol.xlpf.vz)={vdd/2} v(theta)=0
.options method=trap

.csparam lock_level={vdd/2}
.csparam settling_limit={settling_limit}
.csparam lock_tail={lock_tail}
.control
set num_threads=1

* Stop when lock is declared, then run on for the tail. The longest step is
* 50 to a reference cycle: the ring is behavioural, and a 50 ps step gave the
* same band, lock time and lock point, with the phase error within its own
* spread of 0.7 ps.
stop when v(lock) > $&lock_level
tran 10p $&settling_limit 0 200p
if time[length(time)-1] < settling_limit - 1p
  delete all
  let tail = time[length(time)-1] + lock_tail
  stop when time = $&tail
  resume
end

write settling.raw v(ref) v(fb) v(rst_n) v(lock) v(en) v(preset) v(band2) v(band1) v(band0) v(n3) v(n2) v(n1) v(n0) v(vctrl) v(xcontrol.xlpf.vz) v(ipump) i(vdd)
rusage all
quit
.endc
.end
