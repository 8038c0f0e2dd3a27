kurtrim hold: standby with vbdac held, then wake at code 110000
.include $ROOT/spice/kt_core.spice
.include $ROOT/spice/kurtrim.spice
.include $ROOT/benches/fixture.sp

* on high from the operating point, low for 2 ms, then high again
.param t_sleep = 100u
.param t_wake = 2.1m
von on_drive 0 pwl(0 {vdd} {t_sleep} {vdd} {t_sleep + 5n} 0 {t_wake} 0 {t_wake + 5n} {vdd})
ron on_drive on 1k
con on 0 50f

* amplify mode at code 110000, each pin through 1 kOhm
vcal cal_drive 0 0
rcal cal_drive cal 1k
vaz az_drive 0 0
raz az_drive az 1k
vt5 t5_drive 0 {vdd}
rt5 t5_drive t5 1k
vt4 t4_drive 0 {vdd}
rt4 t4_drive t4 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

cpd pd 0 20p
cload out 0 10p

xdut vdd 0 ibias vref pd out on t0 t1 t2 t3 t4 t5 cal az cmp kurtrim

.control
set num_threads=1
save v(on) v(out) v(vref) v(pd) v(xdut.vbdac) i(vvdd)
tran 500n 2.3m
write hold.raw

* Offsets against vref, in mV: settled before standby, then after wake
meas tran out_before find v(out) at=99u
meas tran vref_before find v(vref) at=99u
meas tran out_10us find v(out) at=2.11m
meas tran out_20us find v(out) at=2.12m
meas tran out_30us find v(out) at=2.13m
meas tran out_50us find v(out) at=2.15m
meas tran out_200us find v(out) at=2.3m
let offset_before_mv = 1000 * (out_before - vref_before)
let wake_10us_mv = 1000 * (out_10us - out_before)
let wake_20us_mv = 1000 * (out_20us - out_before)
let wake_30us_mv = 1000 * (out_30us - out_before)
let wake_50us_mv = 1000 * (out_50us - out_before)
let wake_200us_mv = 1000 * (out_200us - out_before)

* The held node moves a few tens of mV as the unit currents stop, so its droop is
* read late in the standby. At wake that motion is undone, and vbdac 10 us after
* wake, before the hold switch closes, shows what the standby has left.
meas tran vbdac_before find v(xdut.vbdac) at=99u
meas tran vbdac_early find v(xdut.vbdac) at=1.1m
meas tran vbdac_late find v(xdut.vbdac) at=2.1m
meas tran vbdac_wake find v(xdut.vbdac) at=2.11m
let droop_mv_per_ms = 1000 * (vbdac_late - vbdac_early)
let droop_40ms_mv = 40 * droop_mv_per_ms
let vbdac_wake_mv = 1000 * (vbdac_wake - vbdac_before)

* kurtrim's own supply in standby, the bench current on its own supply
meas tran idd_standby avg i(vvdd) from=1.6m to=2.1m
let standby_ua = -1e6 * idd_standby

echo "offset_before_mv = $&offset_before_mv"
echo "wake_10us_mv = $&wake_10us_mv"
echo "wake_20us_mv = $&wake_20us_mv"
echo "wake_30us_mv = $&wake_30us_mv"
echo "wake_50us_mv = $&wake_50us_mv"
echo "wake_200us_mv = $&wake_200us_mv"
echo "droop_mv_per_ms = $&droop_mv_per_ms"
echo "droop_40ms_mv = $&droop_40ms_mv"
echo "vbdac_wake_mv = $&vbdac_wake_mv"
echo "standby_current_ua = $&standby_ua"
.endc
.end
