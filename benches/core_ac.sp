kt_core core_ac: transimpedance of the drawn core alone, closed through its own feedback network
.include $ROOT/spice/kt_core.spice
.include $ROOT/build/netlist/kt_bias.spice
.include $ROOT/benches/fixture.sp

.include $ROOT/benches/amplify_inputs.sp

* photodiode at inn, tied to fb, and the load
cpd pd 0 20p
ipd pd 0 dc 0 ac 1
cload out 0 10p

xbias vdd 0 ibias en vbp vbdac kt_bias
xdut vdd 0 vref pd vbp vbdac t0 t1 t2 t3 t4 t5 cal en out pd kt_core

.control
set num_threads=1
op
echo "vout_dc_v = $&v(out)"
ac dec 50 10 100meg
write core_ac.raw v(out)
.endc
.end
