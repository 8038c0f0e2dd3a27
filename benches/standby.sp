kurtrim standby: calibrate, a 1 uA pulse, standby with the code kept, wake, and the pulse again
.include $ROOT/spice/kt_core.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/search.sp

* 15 mV planted puts the code near an end of the range, where an error in the
* held DAC bias moves out the most.
.param plant = 15m
.include $ROOT/benches/planted.sp

* sleep rises after the first pulse and falls 160 us later
ipd pd 0 pwl(0 0 850u 0 851u 1u 910u 1u 911u 0 1200u 0 1201u 1u 1260u 1u 1261u 0)
vsleep sleep 0 pwl(0 0 930u 0 930.01u {vdd} 1090u {vdd} 1090.01u 0)
vprobe probe 0 0

.control
set num_threads=1
save v(en) v(on) v(done) v(out) v(vref) v(sleep) v(cal) i(vvdd) @ipd[current]
tran 100n 1270u
write standby.raw v(en) v(on) v(done) v(out) v(vref) v(sleep) v(cal) i(vvdd) @ipd[current]
.endc
.end
