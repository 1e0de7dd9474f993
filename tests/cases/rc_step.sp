RC step for the raw file reader
* 1 ns time constant, step at 1 ns with a 1 ps edge
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 5p 5n
write rc_step_binary.raw v(in) v(out) i(v1)
set filetype=ascii
write rc_step_ascii.raw v(in) v(out) i(v1)
tran 10p 3n
write rc_short_ascii.raw v(in) v(out) i(v1)
set filetype=binary
write rc_short_binary.raw v(in) v(out) i(v1)
.endc
.end
