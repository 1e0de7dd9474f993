reference buffer bench: refbuf delay and edges with 100 ps and 200 ps input edges

vdd vdd 0 {vdd}

* 100 ps edges
vrefa refsa 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rrefa refsa refa 200
xbufa refa refia vdd vdd 0 refbuf
xpfda refia 0 fbia upa upba dna dnba 0 vdd 0 pfd
* monitor sampler clock input
xmona refia 0 qa vdd 0 sampler
* logic clock entry and routing
cloga refia 0 20f

* 200 ps edges
vrefb refsb 0 pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
rrefb refsb refb 200
xbufb refb refib vdd vdd 0 refbuf
xpfdb refib 0 fbib upb upbb dnb dnbb 0 vdd 0 pfd
xmonb refib 0 qb vdd 0 sampler
clogb refib 0 20f

.options method=trap
.control
set num_threads=1
tran 1p 30n 0 5p
let vh = v(vdd)[0]/2
let vl = 0.1*v(vdd)[0]
let vu = 0.9*v(vdd)[0]
meas tran dra trig v(refa) val=vh rise=1 td=20n targ v(refia) val=vh rise=1 td=20n > /dev/null
meas tran dfa trig v(refa) val=vh fall=1 td=20n targ v(refia) val=vh fall=1 td=20n > /dev/null
meas tran drb trig v(refb) val=vh rise=1 td=20n targ v(refib) val=vh rise=1 td=20n > /dev/null
meas tran dfb trig v(refb) val=vh fall=1 td=20n targ v(refib) val=vh fall=1 td=20n > /dev/null
meas tran tra trig v(refia) val=vl rise=1 td=20n targ v(refia) val=vu rise=1 td=20n > /dev/null
meas tran tfa trig v(refia) val=vu fall=1 td=20n targ v(refia) val=vl fall=1 td=20n > /dev/null
meas tran trb trig v(refib) val=vl rise=1 td=20n targ v(refib) val=vu rise=1 td=20n > /dev/null
meas tran tfb trig v(refib) val=vu fall=1 td=20n targ v(refib) val=vl fall=1 td=20n > /dev/null
let x = dra*1e12
echo "delay_rise_100_ps = $&x"
let x = dfa*1e12
echo "delay_fall_100_ps = $&x"
let x = drb*1e12
echo "delay_rise_200_ps = $&x"
let x = dfb*1e12
echo "delay_fall_200_ps = $&x"
let x = tra*1e12
echo "refi_rise_100_ps = $&x"
let x = tfa*1e12
echo "refi_fall_100_ps = $&x"
let x = trb*1e12
echo "refi_rise_200_ps = $&x"
let x = tfb*1e12
echo "refi_fall_200_ps = $&x"
.endc
.end
