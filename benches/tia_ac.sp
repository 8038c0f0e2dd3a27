kurtrim tia_ac: transimpedance in amplify mode with the trim at mid code
.include $ROOT/spice/kt_core.spice
.include $ROOT/spice/kurtrim.spice
.include $ROOT/benches/fixture.sp

.include $ROOT/benches/amplify_inputs.sp

* photodiode and load
cpd pd 0 20p
ipd pd 0 dc 0 ac 1
cload out 0 10p

xdut vdd 0 ibias vref pd out en t0 t1 t2 t3 t4 t5 cal az cmp kurtrim

.control
set num_threads=1
op
echo "vout_dc_v = $&v(out)"
ac dec 50 10 100meg
write tia_ac.raw v(out)
.endc
.end
