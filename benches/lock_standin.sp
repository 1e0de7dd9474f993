* lock bench: behavioural divider of the settling run

* Divides the ring's cycle count v(theta) by the N on n[3:0]. The fitted
* ring itself is written by the bench, because its tables come from the fit.
.subckt lock_divider theta n3 n2 n1 n0 fb vss
bdivisor divisor vss v = 8*u(v(n3)-{vdd/2}) + 4*u(v(n2)-{vdd/2}) + 2*u(v(n1)-{vdd/2}) + u(v(n0)-{vdd/2})
bdivide fbsource vss v = {vdd/2}*(1+tanh(50*sin(6.283185307*v(theta)/max(v(divisor), 1))))
rdivide fbsource fb 200
cw_n3 n3 vss 5f
cw_n2 n2 vss 5f
cw_n1 n1 vss 5f
cw_n0 n0 vss 5f
.ends lock_divider
