kurtrim trim_range: closed-loop output at the untrimmed code and at both end codes
.include $ROOT/spice/kt_core.spice
.include $ROOT/spice/kurtrim.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/amplify_inputs.sp

cpd pd 0 20p
ipd pd 0 dc 0
cload out 0 10p

xdut vdd 0 ibias vref pd out en t0 t1 t2 t3 t4 t5 cal az cmp kurtrim

* The photodiode is a current source, so the loop has unity gain at DC and
* every shift of out is the input-referred shift of the trim.
.control
set num_threads=1
op
let high = v(vdd)
let offset = v(out) - v(vref)
set untrimmed = $&offset
alter @vt4[dc] = high
alter @vt3[dc] = high
alter @vt2[dc] = high
alter @vt1[dc] = high
alter @vt0[dc] = high
op
let offset = v(out) - v(vref)
set top = $&offset
alter @vt5[dc] = 0
alter @vt4[dc] = 0
alter @vt3[dc] = 0
alter @vt2[dc] = 0
alter @vt1[dc] = 0
alter @vt0[dc] = 0
op
let offset = v(out) - v(vref)
set bottom = $&offset
let up = 1000 * ($top - $untrimmed)
let down = 1000 * ($untrimmed - $bottom)
let untrimmed_mv = 1000 * $untrimmed
echo "up_mv = $&up"
echo "down_mv = $&down"
echo "vos_untrimmed_mv = $&untrimmed_mv"
.endc
.end
