loop filter bench: R1, C1 and C2 from the admittance at vctrl

vc vctrl 0 dc {vdd/2} ac 1
xlpf vctrl 0 0 lpf

.control
set num_threads=1
ac lin 1 1meg 1meg

* With 1 V at vctrl, vz = 1/(1 + jw R1 C1) and the admittance over jw is
* C2 + C1 vz, so the imaginary parts give C1 and the real parts then C2.
let w = 2*pi*frequency
let vz = v(xlpf.vz)
let y = -i(vc)/j(w)
let c1 = imag(y)/imag(vz)
let c2 = real(y) - c1*real(vz)
let tau = (1 - vz)/j(w*vz)
let r1 = real(tau)/c1
let r1_kohm = r1/1000
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let zero_khz = 1/(2*pi*real(tau))/1000
print r1_kohm c1_pf c2_pf zero_khz
.endc
.end
