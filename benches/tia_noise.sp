kurtrim tia_noise: input-referred current noise in amplify mode at the untrimmed and both end codes
.include $ROOT/spice/kt_core.spice
.include $ROOT/spice/kurtrim.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/amplify_inputs.sp

cpd pd 0 20p
ipd pd 0 dc 0 ac 1
cload out 0 10p

xdut vdd 0 ibias vref pd out en t0 t1 t2 t3 t4 t5 cal az cmp kurtrim

* Away from 100000 the DAC reference noise no longer cancels between a and b,
* so the search may leave the part noisier than the untrimmed code.
.control
set num_threads=1
op
let supply = v(vdd)
set high = $&supply

noise v(out) ipd dec 50 10 1meg
setplot previous
write tia_noise_code32.raw inoise_spectrum onoise_spectrum

alter vt5 = 0
noise v(out) ipd dec 50 10 1meg
setplot previous
write tia_noise_code0.raw inoise_spectrum onoise_spectrum

foreach source vt5 vt4 vt3 vt2 vt1 vt0
  alter $source = $high
end
noise v(out) ipd dec 50 10 1meg
setplot previous
write tia_noise_code63.raw inoise_spectrum onoise_spectrum
.endc
.end
