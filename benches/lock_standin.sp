* lock bench: fitted vco, behavioural divider and band selection of the settling run

* The fitted vco. lock_vco_tables comes from the fit at the corner and gives
* the selected band's frequency in GHz on ghz and its pump current in uA on ua.
* The frequency charges a 1 nF node, so v(theta) counts vco cycles. The pump
* current falls to zero as ipump comes within about 0.1 V of vdd, as the PMOS
* mirror does when the pump is disabled.
.subckt lock_vco vctrl band2 band1 band0 ipump theta vdd vss
xselect band2 band1 band0 sel2 sel1 sel0 vss lock_band_select
xtables vctrl sel2 sel1 sel0 ghz ua vss lock_vco_tables
cinput vctrl vss {cvctrl}
bpump vdd ipump i = 1u*v(ua)*tanh(max(v(vdd)-v(ipump), 0)/0.1)
btheta vss theta i = v(ghz)
ctheta theta vss 1n
.ends lock_vco

* Divides the vco's cycle count v(theta) by the N on n[3:0]. fb rests low
* while pdph holds the phase buffers and the divider, and starts again at the
* count's present phase when pdph falls, so its first edge after the release
* may come early by up to a divided period.
.subckt lock_divider theta n3 n2 n1 n0 pdph fb vss
bdivisor divisor vss v = 8*u(v(n3)-{vdd/2}) + 4*u(v(n2)-{vdd/2}) + 2*u(v(n1)-{vdd/2}) + u(v(n0)-{vdd/2})
bdivide fbsource vss v = {vdd/2}*(1+tanh(50*sin(6.283185307*v(theta)/max(v(divisor), 1))))*u({vdd/2}-v(pdph))
rdivide fbsource fb 200
cw_n3 n3 vss 5f
cw_n2 n2 vss 5f
cw_n1 n1 vss 5f
cw_n0 n0 vss 5f
cw_pdph pdph vss 5f
.ends lock_divider

* Band bits as selections from 0 to 1. The step is smooth over about 0.1 V
* around VDD/2, so a band change during the search is no discontinuity for
* the solver.
.subckt lock_band_select band2 band1 band0 sel2 sel1 sel0 vss
bsel2 sel2 vss v = 0.5*(1+tanh((v(band2)-{vdd/2})/0.05))
bsel1 sel1 vss v = 0.5*(1+tanh((v(band1)-{vdd/2})/0.05))
bsel0 sel0 vss v = 0.5*(1+tanh((v(band0)-{vdd/2})/0.05))
.ends lock_band_select
