kurtrim long_standby: trim by operating points, then a 40 ms standby with the DAC bias held, and wake
.include $ROOT/spice/kt_core.spice
.include $ROOT/benches/fixture.sp

* The trim is found with 15 mV planted, so the DAC carries about 18 steps and a
* droop of the held bias shows in out.
.param plant = -15m
.include $ROOT/benches/planted.sp
ipd pd 0 dc 0

* logic levels, each through 1 kOhm
von on_drive 0 {vdd}
ron on_drive on 1k
con on 0 50f
vcal cal_drive 0 0
rcal cal_drive cal 1k
vaz az_drive 0 0
raz az_drive az 1k
vt5 t5_drive 0 0
rt5 t5_drive t5 1k
vt4 t4_drive 0 0
rt4 t4_drive t4 1k
vt3 t3_drive 0 0
rt3 t3_drive t3 1k
vt2 t2_drive 0 0
rt2 t2_drive t2 1k
vt1 t1_drive 0 0
rt1 t1_drive t1 1k
vt0 t0_drive 0 0
rt0 t0_drive t0 1k

.control
set num_threads=1
save v(on) v(out) v(vref) v(vdd) v(vbdac)

* The search is the logic's, each bit decided on v(out) - v(vref) in
* calibration mode, as the drift bench does.
setplot const
let high = 0
let residual = 0
let sleep_at = 100u
let wake_at = 40.1m
let edge = 5n
let sleep_end = sleep_at + edge
let wake_end = wake_at + edge
let stop = wake_at + 100u
let before = 0
let after = 0
let shift = 0
let droop = 0

destroy all
op
let high = v(vdd)
if high le 0
  echo "long_standby: no operating point"
  quit 1
end
set high = $&high
alter vcal dc = $high
set code = 0
set weight = 32
foreach source vt5 vt4 vt3 vt2 vt1 vt0
  alter $source dc = $high
  destroy all
  let residual = 1e9
  op
  let residual = v(out) - v(vref)
  if residual ge 1e8
    echo "long_standby: no operating point with $source set"
    quit 1
  end
  if residual > 0
    alter $source dc = 0
  else
    let sum = $code + $weight
    set code = $&sum
  end
  let half = $weight / 2
  set weight = $&half
end
alter vcal dc = 0

* amplify, standby from 0.1 ms to 40.1 ms, then amplify again
alter @von[pwl] = [ 0 $high $&sleep_at $high $&sleep_end 0 $&wake_at 0 $&wake_end $high ]
destroy all
let before = 1e9
let after = 1e9
let droop = 1e9
tran 1u $&stop
meas tran out_before avg v(out) from=60u to=95u
meas tran vref_before avg v(vref) from=60u to=95u
meas tran out_after avg v(out) from=40.16m to=40.2m
meas tran vref_after avg v(vref) from=40.16m to=40.2m

* The held node first rises by tens of mV as the unit stacks leave saturation,
* so its droop is taken from 1 ms into the standby to just before wake.
meas tran vbdac_early find v(vbdac) at=1.1m
meas tran vbdac_late find v(vbdac) at=40.09m
let droop = 1000 * (vbdac_late - vbdac_early)
let before = 1000 * (out_before - vref_before)
let after = 1000 * (out_after - vref_after)
if (before ge 1e8) | (after ge 1e8) | (droop ge 1e8)
  echo "long_standby: a measure of the transient failed"
  quit 1
end
let shift = after - before
let after_abs = abs(after)
echo "code = $code"
echo "vos_before_mv = $&before"
echo "vos_after_mv = $&after"
echo "vos_after_abs_mv = $&after_abs"
echo "standby_shift_mv = $&shift"
echo "vbdac_droop_mv = $&droop"
.endc
.end
