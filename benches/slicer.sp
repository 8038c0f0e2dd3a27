kurtrim slicer: comparison point of the auto-zeroed slicer after the longest float
.include $ROOT/spice/kt_core.spice
.include $ROOT/benches/fixture.sp

* calibration mode at the untrimmed code, each level through 1 kOhm
ven en_drive 0 {vdd}
ren en_drive en 1k
vcal cal_drive 0 {vdd}
rcal cal_drive cal 1k
vt5 t5_drive 0 {vdd}
rt5 t5_drive t5 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* The core runs open loop with an offset planted at its input, so out is held
* by stage 2 itself, with its own output impedance.
xbias vdd 0 ibias en vbp vbdac kt_bias
xcore vdd 0 inp inn vbp vbdac t0 t1 t2 t3 t4 t5 cal en out fb kt_core
vplant inp vref dc 0
cload out 0 10p
cpd pd 0 20p

* The switches have a supply of their own, so vslicer carries the slicer's current.
vslicer vdd_switches 0 {vdd}
xswitches vdd_switches 0 cal en az pd inn vref fb out cmp kt_switches
ccmp_load cmp 0 5f

* az as the logic drives it: auto-zero, then a float of 40 us up to the
* decision edge, with the logic's sample 20 us into it
vaz_logic az_logic 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
raz_logic az_logic az 1k

.control
set num_threads=1
save v(out) v(vref) v(cmp) v(vdd) i(vslicer)

* Vectors that outlive the operating-point and transient plots are made in
* the const plot first.
setplot const
let az_fall = 20u
let sample = az_fall + 20u
let float_end = az_fall + 40u
let low_step = -30m
let high_step = 30m
let rising = 0
let residual = 0
let target = 0
let lo = 0
let hi = 0
let mid = 0
let step_below = 0
let step_above = 0
let gain = 0
let cmp_sample = 0
let cmp_end = 0
let held = 0
let held_below = 0
let held_above = 0
let held_lo = 0
let held_hi = 0
let below_sample = 0
let below_end = 0
let above_sample = 0
let above_end = 0
let widen = 0
let decided_right = 0
let az_current = 0
let shift = 0
let bracket = 0
let below_mv = 0
let above_mv = 0

* planted offsets that hold out 1 mV below and 1 mV above vref, by bisection
* of operating points with the slicer in auto-zero
alter vplant = $&low_step
destroy all
let residual = 1e9
op
let residual = v(out) - v(vref)
if residual ge 1e8
  echo "slicer: no operating point"
  quit 1
end
let rising = residual
alter vplant = $&high_step
destroy all
let residual = 1e9
op
let residual = v(out) - v(vref)
if residual ge 1e8
  echo "slicer: no operating point"
  quit 1
end
let rising = residual - rising
if rising le 0
  echo "slicer: out does not rise with the planted offset"
  quit 1
end

let target = -1m
repeat 2
  let lo = low_step
  let hi = high_step
  repeat 36
    let mid = (lo + hi) / 2
    alter vplant = $&mid
    destroy all
    let residual = 1e9
    op
    let residual = v(out) - v(vref)
    if residual ge 1e8
      echo "slicer: no operating point"
      quit 1
    end
    if residual gt target
      let hi = mid
    else
      let lo = mid
    end
  end
  if target lt 0
    let step_below = (lo + hi) / 2
  else
    let step_above = (lo + hi) / 2
  end
  let target = 1m
end
let gain = 2m / (step_above - step_below)

* Each transient gives cmp at the logic's sample and where the float ends,
* and out against vref there.
let mid = step_below
alter vplant = $&mid
destroy all
let cmp_sample = -1
let cmp_end = -1
let held = 1e9
let az_current = 1e9
tran 50n 61u
meas tran cmp_sample_v find v(cmp) at=$&sample
meas tran cmp_end_v find v(cmp) at=$&float_end
meas tran out_end find v(out) at=$&float_end
meas tran vref_end find v(vref) at=$&float_end
let cmp_sample = cmp_sample_v gt v(vdd)[0] / 2
let cmp_end = cmp_end_v gt v(vdd)[0] / 2
let held = out_end - vref_end
if (cmp_sample lt 0) | (cmp_end lt 0) | (held ge 1e8)
  echo "slicer: a measure of the transient failed"
  quit 1
end
meas tran slicer_current avg i(vslicer) from=15u to=19u
let az_current = -1e6 * slicer_current
if az_current ge 1e8
  echo "slicer: no supply current in auto-zero"
  quit 1
end
let below_sample = cmp_sample
let below_end = cmp_end
let held_below = held

let mid = step_above
alter vplant = $&mid
destroy all
let cmp_sample = -1
let cmp_end = -1
let held = 1e9
tran 50n 61u
meas tran cmp_sample_v find v(cmp) at=$&sample
meas tran cmp_end_v find v(cmp) at=$&float_end
meas tran out_end find v(out) at=$&float_end
meas tran vref_end find v(vref) at=$&float_end
let cmp_sample = cmp_sample_v gt v(vdd)[0] / 2
let cmp_end = cmp_end_v gt v(vdd)[0] / 2
let held = out_end - vref_end
if (cmp_sample lt 0) | (cmp_end lt 0) | (held ge 1e8)
  echo "slicer: a measure of the transient failed"
  quit 1
end
let above_sample = cmp_sample
let above_end = cmp_end
let held_above = held

if abs(held_below + 1m) gt 0.1m
  echo "slicer: out was not held 1 mV below vref"
  quit 1
end
if abs(held_above - 1m) gt 0.1m
  echo "slicer: out was not held 1 mV above vref"
  quit 1
end
let decided_right = (below_sample + below_end eq 0) * (above_sample + above_end eq 2)

* Bracket of the comparison point at the end of the float, widened to 20 mV
* on the side where a 1 mV case decided wrong
let lo = step_below
let held_lo = held_below
let hi = step_above
let held_hi = held_above
if below_end eq 1
  let widen = widen + 1
  let hi = step_below
  let held_hi = held_below
  let mid = step_below - 19m / gain
  alter vplant = $&mid
  destroy all
let cmp_sample = -1
let cmp_end = -1
let held = 1e9
tran 50n 61u
  meas tran cmp_sample_v find v(cmp) at=$&sample
  meas tran cmp_end_v find v(cmp) at=$&float_end
  meas tran out_end find v(out) at=$&float_end
  meas tran vref_end find v(vref) at=$&float_end
  let cmp_sample = cmp_sample_v gt v(vdd)[0] / 2
  let cmp_end = cmp_end_v gt v(vdd)[0] / 2
  let held = out_end - vref_end
if (cmp_sample lt 0) | (cmp_end lt 0) | (held ge 1e8)
  echo "slicer: a measure of the transient failed"
  quit 1
end
  let lo = mid
  let held_lo = held
  if cmp_end eq 1
    echo "slicer: comparison point more than 20 mV below vref"
    quit 1
  end
end
if above_end eq 0
  let widen = widen + 1
  let lo = step_above
  let held_lo = held_above
  let mid = step_above + 19m / gain
  alter vplant = $&mid
  destroy all
let cmp_sample = -1
let cmp_end = -1
let held = 1e9
tran 50n 61u
  meas tran cmp_sample_v find v(cmp) at=$&sample
  meas tran cmp_end_v find v(cmp) at=$&float_end
  meas tran out_end find v(out) at=$&float_end
  meas tran vref_end find v(vref) at=$&float_end
  let cmp_sample = cmp_sample_v gt v(vdd)[0] / 2
  let cmp_end = cmp_end_v gt v(vdd)[0] / 2
  let held = out_end - vref_end
if (cmp_sample lt 0) | (cmp_end lt 0) | (held ge 1e8)
  echo "slicer: a measure of the transient failed"
  quit 1
end
  let hi = mid
  let held_hi = held
  if cmp_end eq 0
    echo "slicer: comparison point more than 20 mV above vref"
    quit 1
  end
end
if widen gt 1
  echo "slicer: cmp falls as out rises"
  quit 1
end

repeat 10
  let mid = (lo + hi) / 2
  alter vplant = $&mid
  destroy all
let cmp_sample = -1
let cmp_end = -1
let held = 1e9
tran 50n 61u
  meas tran cmp_sample_v find v(cmp) at=$&sample
  meas tran cmp_end_v find v(cmp) at=$&float_end
  meas tran out_end find v(out) at=$&float_end
  meas tran vref_end find v(vref) at=$&float_end
  let cmp_sample = cmp_sample_v gt v(vdd)[0] / 2
  let cmp_end = cmp_end_v gt v(vdd)[0] / 2
  let held = out_end - vref_end
if (cmp_sample lt 0) | (cmp_end lt 0) | (held ge 1e8)
  echo "slicer: a measure of the transient failed"
  quit 1
end
  if cmp_end eq 1
    let hi = mid
    let held_hi = held
  else
    let lo = mid
    let held_lo = held
  end
end

let shift = 500 * (held_lo + held_hi)
let bracket = 1000 * (held_hi - held_lo)
let below_mv = 1000 * held_below
let above_mv = 1000 * held_above
echo "shift_mv = $&shift"
echo "bracket_mv = $&bracket"
echo "held_below_mv = $&below_mv"
echo "held_above_mv = $&above_mv"
echo "decided_right = $&decided_right"
echo "az_current_ua = $&az_current"
.endc
.end
