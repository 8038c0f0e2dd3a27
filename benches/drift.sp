kurtrim drift: trim search by operating points at 27 C, then the offset at -20 and 85 C
.include $ROOT/spice/kt_core.spice
.include $ROOT/spice/kurtrim.spice
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/amplify_inputs.sp

cpd pd 0 20p
ipd pd 0 dc 0
cload out 0 10p

xdut vdd 0 ibias vref pd out en t0 t1 t2 t3 t4 t5 cal az cmp kurtrim

* The search is the logic's: set each bit from the MSB and keep it while out
* stays below vref. An operating point cannot see the slicer through Cs, so
* each bit is decided here on v(out) - v(vref).
.control
set num_threads=1

* Every result is set to a sentinel after the old plots are destroyed, so a
* failed operating point leaves the sentinel and stops the run instead of a
* stale value from the previous one.
option temp=27
destroy all
let supply = 0
op
let supply = v(vdd)
if supply le 0
  echo "drift: no operating point at 27 C"
  quit 1
end
set high = $&supply
alter vcal = $high
set code = 0
set weight = 32
foreach source vt5 vt4 vt3 vt2 vt1 vt0
  alter $source = $high
  destroy all
  let residual = 1e9
  op
  let residual = v(out) - v(vref)
  if residual ge 1e8
    echo "drift: no operating point with $source set"
    quit 1
  end
  if residual > 0
    alter $source = 0
  else
    let sum = $code + $weight
    set code = $&sum
  end
  let half = $weight / 2
  set weight = $&half
end

alter vcal = 0
option temp=27
destroy all
let offset = 1e9
op
let offset = 1000 * (v(out) - v(vref))
if offset ge 1e8
  echo "drift: no operating point at 27 C"
  quit 1
end
set at_room = $&offset

option temp=-20
destroy all
let offset = 1e9
op
let offset = 1000 * (v(out) - v(vref))
if offset ge 1e8
  echo "drift: no operating point at -20 C"
  quit 1
end
set at_cold = $&offset

option temp=85
destroy all
let offset = 1e9
op
let offset = 1000 * (v(out) - v(vref))
if offset ge 1e8
  echo "drift: no operating point at 85 C"
  quit 1
end
set at_hot = $&offset

* drift_mv is the larger offset at -20 and 85 C after the trim at 27 C,
* referred to vref; change_mv is the larger move from the 27 C offset.
let drift = abs($at_cold)
if abs($at_hot) gt drift
  let drift = abs($at_hot)
end
let change = abs($at_cold - $at_room)
if abs($at_hot - $at_room) gt change
  let change = abs($at_hot - $at_room)
end
echo "code = $code"
echo "vos_27_mv = $at_room"
echo "vos_cold_mv = $at_cold"
echo "vos_hot_mv = $at_hot"
echo "drift_mv = $&drift"
echo "change_mv = $&change"
.endc
.end
