kurtrim trim_ends: the whole circuit trims a planted input offset near the ends of the range
.include $ROOT/spice/kt_core.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/search.sp

* The planted offset sits in series with the gate of the inp device, which is
* the same as a threshold shift of that device. kurtrim's own netlist ties inp
* to vref, so the blocks are placed here as kurtrim places them.
.param plant = 15m
vplant vref_planted vref {plant}

cpd pd 0 20p
ipd pd 0 pwl(0 0 700u 0 701u 1u 800u 1u 801u 0)
cload out 0 10p

xbias vdd 0 ibias en vbp vbdac kt_bias
xcore vdd 0 vref_planted inn vbp vbdac t0 t1 t2 t3 t4 t5 cal en out fb kt_core
xswitches vdd 0 cal en az pd inn vref fb out cmp kt_switches

.control
set num_threads=1
save v(en) v(cal) v(az) v(done) v(out) v(vref) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vvdd) @ipd[current] v(cmp)
tran 100n 820u
write system.raw v(en) v(cal) v(az) v(done) v(out) v(vref) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vvdd) @ipd[current] v(cmp)
.endc
.end
