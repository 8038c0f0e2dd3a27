kurtrim settle: time for out to cross vref from each rail after a code change in calibration mode
.include $ROOT/spice/kt_core.spice
.include $ROOT/benches/fixture.sp

* calibration mode, each logic level through 1 kOhm
ven en_drive 0 {vdd}
ren en_drive en 1k
vcal cal_drive 0 {vdd}
rcal cal_drive cal 1k
vaz az_drive 0 {vdd}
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

* The offset planted at the inp gate puts the trip point halfway between codes
* 100000 and 100001, so each lands half a step from vref.
xbias vdd 0 ibias en vbp vbdac kt_bias
xcore vdd 0 inp inn vbp vbdac t0 t1 t2 t3 t4 t5 cal en out fb kt_core
vplant inp vref dc 0
cload out 0 10p
cpd pd 0 20p
xswitches vdd 0 cal en az pd inn vref fb out cmp kt_switches
ccmp_load cmp 0 5f

.control
set num_threads=1
save v(out) v(vref) v(cmp) v(vdd)

setplot const
* The logic's bit window (DECIDE clocks, az high for all but the last FLOAT of
* them) and its 100 kHz clock. The decision samples cmp through two flops, so
* the sample that a decision uses comes DECIDE - 2 clocks after the code change.
let clock = 10u
let decide = 9
let float = 4
let change = 20u
let edge = 10n
let change_end = change + edge
let az_fall = change + (decide - float) * clock
let az_end = az_fall + edge
let sample_delay = (decide - 2) * clock
let stop = change + sample_delay + 20u
let high = 0
let lo = 0
let hi = 0
let mid = 0
let span = 30m
let trip_32 = 0
let trip_33 = 0
let plant = 0
let code_step = 0
let residual = 0
let rise = -1
let rise_rail = 0
let fall_rail = 0
let half_step = 0
let fall = -1
let slowest = 0
let margin = 0

destroy all
op
let high = v(vdd)
if high le 0
  echo "settle: no operating point"
  quit 1
end

* plant at which code 100000, then 100001, sits exactly at vref, by bisection
alter vt5 dc = $&high
repeat 2
  let lo = -span
  let hi = span
  alter vplant dc = $&lo
  destroy all
  let residual = 1e9
  op
  let residual = v(out) - v(vref)
  if residual ge 1e8
    echo "settle: no operating point"
    quit 1
  end
  if residual ge 0
    echo "settle: out is above vref at the low end of the bisection"
    quit 1
  end
  alter vplant dc = $&hi
  destroy all
  let residual = 1e9
  op
  let residual = v(out) - v(vref)
  if residual ge 1e8
    echo "settle: no operating point"
    quit 1
  end
  if residual le 0
    echo "settle: out is below vref at the high end of the bisection"
    quit 1
  end
  repeat 36
    let mid = (lo + hi) / 2
    alter vplant dc = $&mid
    destroy all
    let residual = 1e9
    op
    let residual = v(out) - v(vref)
    if residual ge 1e8
      echo "settle: no operating point"
      quit 1
    end
    if residual gt 0
      let hi = mid
    else
      let lo = mid
    end
  end
  if code_step eq 0
    let trip_32 = (lo + hi) / 2
  else
    let trip_33 = (lo + hi) / 2
  end
  alter vt0 dc = $&high
  let code_step = 1
end
let plant = (trip_32 + trip_33) / 2
alter vplant dc = $&plant

* az as the logic drives it in a bit window that starts with the code change
alter @vaz[pwl] = [ 0 $&high $&az_fall $&high $&az_end 0 ]

* from the low rail (000000) to half a step above vref (100001)
alter @vt5[pwl] = [ 0 0 $&change 0 $&change_end $&high ]
alter @vt4[pwl] = [ 0 0 1 0 ]
alter @vt3[pwl] = [ 0 0 1 0 ]
alter @vt2[pwl] = [ 0 0 1 0 ]
alter @vt1[pwl] = [ 0 0 1 0 ]
alter @vt0[pwl] = [ 0 0 $&change 0 $&change_end $&high ]
destroy all
tran 50n $&stop
meas tran rise_at when v(out)=v(vref) rise=1 td=$&change
meas tran rise_low find v(out) at=$&change
let rise = rise_at - change
let rise_rail = rise_low

* from the high rail (111111) to half a step below vref (100000)
alter @vt5[pwl] = [ 0 $&high 1 $&high ]
alter @vt4[pwl] = [ 0 $&high $&change $&high $&change_end 0 ]
alter @vt3[pwl] = [ 0 $&high $&change $&high $&change_end 0 ]
alter @vt2[pwl] = [ 0 $&high $&change $&high $&change_end 0 ]
alter @vt1[pwl] = [ 0 $&high $&change $&high $&change_end 0 ]
alter @vt0[pwl] = [ 0 $&high $&change $&high $&change_end 0 ]
destroy all
tran 50n $&stop
meas tran fall_at when v(out)=v(vref) fall=1 td=$&change
meas tran fall_high find v(out) at=$&change
let fall = fall_at - change
let fall_rail = fall_high

* A crossing that was not found leaves rise or fall at -1 or at a stale value
* from the other case, so each must lie inside its own window.
if (rise le 0) | (rise ge sample_delay + 20u)
  echo "settle: out does not cross vref rising from the low rail"
  quit 1
end
if (fall le 0) | (fall ge sample_delay + 20u)
  echo "settle: out does not cross vref falling from the high rail"
  quit 1
end

let slowest = rise
if fall gt rise
  let slowest = fall
end
let margin = sample_delay / slowest
let half_step = 500 * (trip_32 - trip_33)
echo "half_step_mv = $&half_step"
echo "low_rail_v = $&rise_rail"
echo "high_rail_v = $&fall_rail"
let rise_us = rise * 1e6
let fall_us = fall * 1e6
let slowest_us = slowest * 1e6
let sample_delay_us = sample_delay * 1e6
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "slowest_us = $&slowest_us"
echo "sample_delay_us = $&sample_delay_us"
echo "settle_margin = $&margin"
.endc
.end
