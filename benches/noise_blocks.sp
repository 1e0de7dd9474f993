block noise: converter, R1 and pump at the operating point, and a refbuf edge
* The bench adds noise_vi, the schematic's converter, after this deck. The
* drawn vco is one flat block whose ring current can't be sensed, so the
* converter's own noise is read on its schematic devices.
.param band=7 vc=0.95 vr=1.25

vdd vdd 0 {vdd}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

* converter: ring current into vring held at its mean, read per volt of vctrl
vc vctrl_vi 0 dc {vc} ac 1
xvi vctrl_vi band2 band1 band0 iring_vi ipump_vi vdd 0 noise_vi
vhold_vi iring_vi 0 dc {vr}
hsense_vi svi 0 vhold_vi 1
vpump_vi ipump_vi 0 {vdd/2}
cw_vctrl_vi vctrl_vi 0 10f

* R1 with the pump open, vctrl loaded by the vco
* The bias resistor is noiseless so that only the filter's own noise is read.
vr1 r1_bias 0 dc {vc} ac 1
rbias vctrl_r1 r1_bias 1e12 noisy=0
xlpf vctrl_r1 0 0 lpf
xvco_r1 vctrl_r1 band2 band1 band0 ipump_r1 pr7 pr6 pr5 pr4 pr3 pr2 pr1 pr0 vdd 0 vco
vpump_r1 ipump_r1 0 {vdd/2}
cw_vctrl_r1 vctrl_r1 0 10f

* pump with both sources on, fed by its own vco, output held at vctrl
vhold_cp vctrl_cp 0 dc {vc}
hsense_cp scp 0 vhold_cp 1
xvco_cp vctrl_cp band2 band1 band0 ipump_cp pc7 pc6 pc5 pc4 pc3 pc2 pc1 pc0 vdd 0 vco
xcp vdd 0 vdd 0 ipump_cp vdd vctrl_cp vdd 0 cp
cw_ipump_cp ipump_cp 0 10f

* refbuf edge through 200 ohm with 100 ps edges, for the slopes
vref_tr ref_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref_tr ref_src ref_tr 200
xrefbuf_tr ref_tr refi_tr vdd vdd 0 refbuf
xpfd_tr refi_tr 0 fbi_tr up_tr upb_tr dn_tr dnb_tr 0 vdd 0 pfd
xmonitor_tr refi_tr 0 q_tr vdd 0 sampler
clogic_tr refi_tr 0 20f
cw_refi_tr refi_tr 0 5f

.options sparse method=trap
.end
