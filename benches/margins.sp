kurtrim margins: slicer trip point, open-loop gain at the trip point and tail headroom
.include $ROOT/spice/kt_core.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/amplify_inputs.sp

* calibration setting: half-step unit into b, feedback network hanging on out
vcal_high cal 0 {vdd}
xbias vdd 0 ibias en vbp vbdac kt_bias
xcore vdd 0 vref inn vbp vbdac t0 t1 t2 t3 t4 t5 cal out fb kt_core
cload out 0 10p
vinn inn 0 0.5

* slicer alone, driven through S_slice as in calibration
xswitches vdd 0 cal az pd_open slicer_inn vref fb_open slicer_in cmp kt_switches
vslicer slicer_in 0 0.5
rpd_open pd_open vref 1meg
rfb_open fb_open slicer_inn 1meg
vslicer_inn slicer_inn 0 0.5

.control
set num_threads=1
op
let tail1 = v(vdd) - v(xcore.xstage1.tail)
let tail2 = v(vdd) - v(xcore.xstage2.tail)
let mirror = v(vbp)
echo "tail1_vsd_v = $&tail1"
echo "tail2_vsd_v = $&tail2"
echo "vbp_headroom_v = $&mirror"
let halfsupply = v(vdd) / 2
set half = $&halfsupply

dc vslicer 0.2 0.9 1m
meas dc trip when v(xswitches.sliced) = $half
echo "slicer_trip_v = $&trip"
set trip_point = $&trip

dc vinn 0.495 0.505 10u
let gain = -deriv(v(out))
meas dc gain_at_trip find gain when v(out) = $trip_point
let a0_db = 20 * log10(gain_at_trip)
echo "a0_trip_db = $&a0_db"
.endc
.end
