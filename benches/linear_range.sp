kurtrim linear_range: photocurrent at 1% compression of the transimpedance
.include $ROOT/spice/kt_core.spice
.include $ROOT/spice/kurtrim.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/amplify_inputs.sp

cpd pd 0 20p
ipd pd 0 dc 0
cload out 0 10p

xdut vdd 0 ibias vref pd out en t0 t1 t2 t3 t4 t5 cal az cmp kurtrim

* The small-signal transimpedance comes from the first 40 nA step. The
* large-signal one, (out - out at dark) / I, falls through 99% of it where
* stage 2 runs out of headroom.
.control
set num_threads=1
dc ipd 0 8u 40n
write linear_range.raw v(out)
let rise = v(out) - v(out)[0]
let photocurrent = 40n * vector(length(rise))
let dark_gain = rise[1] / 40n
let ratio = rise / (dark_gain * photocurrent + 1e-30)
meas dc compressed when ratio = 0.99 fall = 1
let compressed_ua = compressed * 1e6
let zt_dark_kohm = dark_gain / 1k
echo "zt_dark_kohm = $&zt_dark_kohm"
echo "i_1pct_ua = $&compressed_ua"
.endc
.end
