* model bench: loop filter admittance
* Parameter from the bench: vc.

vc vctrl 0 dc {vc} ac 1
xlpf vctrl 0 0 lpf

.control
ac dec 10 10k 100meg
wrdata model_lpf.txt i(vc) v(xlpf.vz)
quit
.endc
