slicer bench control against a stub with a known comparison point

* Comparison point at vref + shift_mv, moving by drift_mv_per_us once az falls at 20 us
.param shift_mv = 0.7
.param drift_mv_per_us = 0
.param gain = 300

vvdd vdd 0 1.8
vref_src vref 0 0.5
vplant inp 0 dc 0
bamp out 0 V = 0.5 + {gain} * (v(inp) - 0.2m)
vslicer slicer_supply 0 1.8
rslicer slicer_supply 0 1meg
bcmp cmp 0 V = 0.9 * (1 + tanh((v(out) - v(vref) - 1m * ({shift_mv} + {drift_mv_per_us} * max(time - 20u, 0) * 1e6)) / 1u))
