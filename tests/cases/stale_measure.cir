RC steps measured in a control loop, the second measure failing
vin in 0 pwl(0 0 1u 0 1.001u 1)
r1 in out 1k
c1 out 0 1n

* The same guard as the benches' loops: old plots destroyed, the result set to
* a sentinel before each analysis and checked after it. The second level is
* never reached, so its measure fails and must stop the run rather than leave
* the first crossing to be printed.
.control
set num_threads=1
setplot const
let crossing = -1
let level = 0.5
repeat 2
  destroy all
  let crossing = -1
  tran 10n 10u
  meas tran crossing_at when v(out)=$&level rise=1
  let crossing = crossing_at
  if crossing le 0
    echo "stale_measure: the crossing of $&level V was not found"
    quit 1
  end
  echo "crossing_s = $&crossing"
  let level = 2
end
.endc
.end
