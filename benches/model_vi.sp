* model bench: small-signal transfer of vi into the ring mirror
* Parameters from the bench: band, vc, vring.

vdd vdd 0 {vdd}
vc vctrl 0 dc {vc} ac 1
vb2 band2 0 {vdd*floor(band/4)}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 band0 0 {vdd*(band-2*floor(band/2))}

xvi vctrl band2 band1 band0 iring ipump vdd 0 vi

* ring held at its measured supply
vsense iring vring 0
vring vring 0 {vring}

* idle pump on the pump mirror, output held at vctrl
xcp 0 vdd 0 vdd ipump vdd vout vdd 0 cp
vout vout 0 {vc}

* the top's wire loads
cw_vring vring 0 10f
cw_ipump ipump 0 10f

.control
ac dec 20 10k 1g
wrdata model_vi.txt i(vsense)
quit
.endc
