kurtrim system: enable, trim search through d_cosim, then a 1 uA photocurrent pulse
.include $ROOT/spice/kt_core.spice
.include $ROOT/spice/kurtrim.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/search.sp

* standby and the step probe of the search, both held low
vsleep sleep 0 0
vprobe probe 0 0

* photodiode, pulse after calibration, and load
cpd pd 0 20p
ipd pd 0 pwl(0 0 1000u 0 1001u 1u 1100u 1u 1101u 0)
cload out 0 10p

xdut vdd 0 ibias vref pd out en t0 t1 t2 t3 t4 t5 cal az cmp kurtrim

.control
set num_threads=1
save v(en) v(cal) v(az) v(done) v(out) v(vref) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vvdd) @ipd[current] v(cmp)
tran 100n 1120u
write system.raw v(en) v(cal) v(az) v(done) v(out) v(vref) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vvdd) @ipd[current] v(cmp)
.endc
.end
