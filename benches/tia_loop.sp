kurtrim tia_loop: loop gain by Tian's probe between kt_core's fb and the S_fb switch
.include $ROOT/spice/kt_core.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/amplify_inputs.sp

cpd pd 0 20p
ipd pd 0 dc 0
cload out 0 10p

* kurtrim opened at fb: fbc is kt_core's side, fbs the switch side
xbias vdd 0 ibias en vbp vbdac kt_bias
xcore vdd 0 vref inn vbp vbdac t0 t1 t2 t3 t4 t5 cal en out fbc kt_core
xswitches vdd 0 cal en az pd inn vref fbs out cmp kt_switches

.param probe_v=1 probe_i=0
vprobe fbc fbs dc 0 ac {probe_v}
iprobe 0 fbc dc 0 ac {probe_i}

.control
set num_threads=1
ac dec 40 100 1g
write tia_loop_v.raw frequency v(fbc) v(fbs) i(vprobe)
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 100 1g
write tia_loop_i.raw frequency v(fbc) v(fbs) i(vprobe)
.endc
.end
