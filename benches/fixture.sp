* kurtrim bench fixture: supply, bench current and reference with their source impedances
* The bench current has a supply of its own, so vvdd carries only kurtrim's current.
vvdd vdd 0 {vdd}
vbench bench_supply 0 {vdd}
ibias_src bench_supply ibias 10u
rbias_out ibias 0 20meg
vref_src vref_drive 0 0.5
rref_out vref_drive vref 500
cref_bypass vref 0 20p
