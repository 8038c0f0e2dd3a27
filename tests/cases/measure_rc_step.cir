RC step, 1 us time constant
vin in 0 pwl(0 0 1u 0 1.001u 1)
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1
tran 10n 10u
write rc_step.raw v(in) v(out)
set filetype=ascii
write rc_step_ascii.raw v(in) v(out)
.endc
.end
