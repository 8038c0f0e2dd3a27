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
option temp=27
op
let supply = v(vdd)
set high = $&supply
alter vcal = $high
set code = 0
set weight = 32
foreach source vt5 vt4 vt3 vt2 vt1 vt0
  alter $source = $high
  op
  let residual = v(out) - v(vref)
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
op
let offset = 1000 * (v(out) - v(vref))
set at_room = $&offset
option temp=-20
op
let offset = 1000 * (v(out) - v(vref))
set at_cold = $&offset
option temp=85
op
let offset = 1000 * (v(out) - v(vref))
set at_hot = $&offset
let drift = max(abs($at_cold), abs($at_hot))
echo "code = $code"
echo "vos_27_mv = $at_room"
echo "vos_cold_mv = $at_cold"
echo "vos_hot_mv = $at_hot"
echo "drift_mv = $&drift"
.endc
.end
