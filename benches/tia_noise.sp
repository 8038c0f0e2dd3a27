kurtrim tia_noise: input-referred current noise in amplify mode
.include $ROOT/spice/kt_core.spice
.include $ROOT/spice/kurtrim.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/amplify_inputs.sp

cpd pd 0 20p
ipd pd 0 dc 0 ac 1
cload out 0 10p

xdut vdd 0 ibias vref pd out en t0 t1 t2 t3 t4 t5 cal az cmp kurtrim

.control
set num_threads=1
noise v(out) ipd dec 50 10 1meg
setplot noise1
write tia_noise.raw inoise_spectrum onoise_spectrum
.endc
.end
