kurtrim margins: open-loop gain with out at vref and the headroom of every signal-path PMOS
.include $ROOT/build/netlist/kt_stage1.spice
.include $ROOT/build/netlist/kt_stage2.spice
.include $ROOT/build/netlist/kt_trimdac.spice
.include $ROOT/build/netlist/kt_feedback.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/amplify_inputs.sp

* calibration setting: loop open, inputs shorted, half-step unit into b
vcal_high cal 0 {vdd}
xbias vdd 0 ibias en vbp vbdac kt_bias
* The core is placed from its leaf schematics, because the headroom is read
* from each device's own operating point and the extracted core renames them.
.subckt core_schematic vdd vss inp inn vbp vbdac t0 t1 t2 t3 t4 t5 cal on out fb
xstage1 vdd vss inp inn vbp a b kt_stage1
xstage2 vdd vss a b vbp out kt_stage2
xtrimdac vdd vss vbdac t0 t1 t2 t3 t4 t5 cal on a b kt_trimdac
xfeedback out fb vss kt_feedback
.ends core_schematic
xcore vdd 0 vref inn vbp vbdac t0 t1 t2 t3 t4 t5 cal en out fb core_schematic
cload out 0 10p
vinn inn 0 0.5

.control
set num_threads=1

* coarse sweep over the whole trim range, so that a large untrimmed offset still lands inside
op
let low = v(vref) - 0.035
let high = v(vref) + 0.035
set reference = $&v(vref)
set low = $&low
set high = $&high
dc vinn $low $high 100u
meas dc coarse when v(out) = v(vref)

* fine sweep around the crossing for the slope. The old limits are dropped first,
* so that a failed meas stops the run here rather than sweeping the whole range.
unset low high
let low = coarse - 0.3m
let high = coarse + 0.3m
set low = $&low
set high = $&high
dc vinn $low $high 2u
meas dc crossing when v(out) = v(vref)
let gain = abs(deriv(v(out)))
meas dc a0 find gain when v(out) = v(vref)
let a0_db = 20 * log10(a0)
let offset_mv = 1000 * (crossing - $reference)
set crossing = $&crossing
echo "a0_vref_db = $&a0_db"
echo "vos_open_loop_mv = $&offset_mv"

* operating point with out at vref
alter vinn dc = $crossing
op
let out_error = v(out) - v(vref)
echo "out_error_v = $&out_error"

let tail1_vsd = v(vdd) - v(xcore.xstage1.tail)
let pair_a_vsd = v(xcore.xstage1.tail) - v(xcore.a)
let pair_b_vsd = v(xcore.xstage1.tail) - v(xcore.b)
let pair_a_vdsat = @m.xcore.xstage1.xminn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pair_b_vdsat = @m.xcore.xstage1.xminp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pair_a = pair_a_vsd - pair_a_vdsat
let pair_b = pair_b_vsd - pair_b_vdsat
let pair1_sat = pair_a
if pair_b < pair_a
  let pair1_sat = pair_b
end
let tail2_vsd = v(vdd) - v(xcore.xstage2.tail)
let mirror_vsd = v(xcore.xstage2.tail) - v(xcore.xstage2.mirror)
let out_vsd = v(xcore.xstage2.tail) - v(out)
let mirror_vdsat = @m.xcore.xstage2.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let out_vdsat = @m.xcore.xstage2.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let mirror_sat = mirror_vsd - mirror_vdsat
let out_sat = out_vsd - out_vdsat
echo "pair_a_vsd_v = $&pair_a_vsd"
echo "pair_a_vdsat_v = $&pair_a_vdsat"
echo "pair_b_vsd_v = $&pair_b_vsd"
echo "pair_b_vdsat_v = $&pair_b_vdsat"
echo "stage2_mirror_vsd_v = $&mirror_vsd"
echo "stage2_mirror_vdsat_v = $&mirror_vdsat"
echo "stage2_out_vsd_v = $&out_vsd"
echo "stage2_out_vdsat_v = $&out_vdsat"
echo "tail1_vsd_v = $&tail1_vsd"
echo "pair1_sat_v = $&pair1_sat"
echo "tail2_vsd_v = $&tail2_vsd"
echo "stage2_mirror_sat_v = $&mirror_sat"
echo "stage2_out_sat_v = $&out_sat"
.endc
.end
