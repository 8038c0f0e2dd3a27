kurtrim system: enable, trim search through d_cosim, a 1 uA photocurrent pulse, then one code step
.include $ROOT/spice/kt_core.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/search.sp

* About 3 sigma of offset is planted, so the search has to move several codes
* on every seed. trim_ends runs this deck with 15 mV of either sign.
.param plant = 4m
.include $ROOT/benches/planted.sp

* The pulse comes 75 us after done. The probe then moves the code one step, so
* that the offset can be counted in steps of the final code.
ipd pd 0 pwl(0 0 830u 0 831u 1u 930u 1u 931u 0)
vsleep sleep 0 0
vprobe probe 0 pwl(0 0 950u 0 950.01u {vdd})

.control
set num_threads=1
save v(en) v(cal) v(az) v(done) v(out) v(vref) v(probe) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vvdd) @ipd[current] v(cmp)
tran 100n 1000u
write system.raw v(en) v(cal) v(az) v(done) v(out) v(vref) v(probe) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vvdd) @ipd[current] v(cmp)
.endc
.end
