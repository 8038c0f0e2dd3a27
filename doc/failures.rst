Design failures
===============

Each failure met while the circuit was brought up, with its cause and the
fix. The figures of the first four notes come from ngspice runs of single
stages on the kit's models at the three corners, made while sizing and not
kept in the repository. The figures after each fix, and those of the later
notes, come from the benches named, on the schematic.

Stage-1 pair out of headroom with pfet_01v8
-------------------------------------------

A pfet_01v8 pair of 100 um by 1 um at 20 uA a side needed a source-gate
voltage of 1.1 V at typical and 1.13 V at slow_cold with its gates at
0.5 V. An ideal 40 uA tail forced the common source to 1.63 V at slow_cold,
above the 1.62 V supply, so no real tail could fit. Both pairs are now
pfet_01v8_lvt, and the stage-1 tail keeps 0.60 V at slow_cold (margins
bench).

Stage-1 gm/Id below the plan's 22
---------------------------------

The lvt pair saturates near gm/Id = 19.4 at typical even at W/L = 800
(20.7 at slow_cold, 17.9 at fast_hot), because the card's slope factor is
larger than the plan assumed. We kept the 40 uA tail and took gm1 near
0.36 mS with the budget's 360 um by 0.5 um pair. The trim step came out at
0.86 mV at typical, and the range is still 24 mV or more at slow_cold on
every seed (trim_range).

Low second-stage gain
---------------------

The first stage-2 sizes (lvt pair at L = 1 um, NMOS mirror at L = 2 um) gave
an open-loop gain of 42 dB at typical. With the pair at L = 4 um and the
mirror at 32 um by 8 um it reached 55 dB, but only 41 dB at fast_hot, where
`out` needed 16 mV at the input to reach 0.5 V.

Stage-1 common mode too low at fast_hot
---------------------------------------

The cause of the fast_hot gain loss was the stage-1 common mode. With
loads of about 16 kOhm and low resistors it sat at 0.355 V, so the stage-2 source
sat near 0.82 V and the output device left saturation at about 0.72 V. At
`out` = 0.5 V it had too little Vsd to give gain. The loads are now about
20 kOhm (two 62 um by 2 um segments a side), which lifts the common mode
to about 0.5 V at typical. The gain with `out` at the trip point is 56.9 dB
at typical and 49.2 dB at fast_hot, still short of the 56 dB target there
(listed in ``signoff/pending``). A wider mirror (64 and 96 um at L = 8 um,
64 um at L = 4 um) moved it by less than 0.5 dB, so the output resistance at
85 C is the limit, and a cascode is the next step. The trip point sits at 0.492 V at fast_hot,
so the slicer error is 0.03 mV.

PMOS steering switches in the DAC
---------------------------------

The first sketch of the DAC steered each bit into a or b with PMOS switches.
Their sources would sit near 0.5 V, so with the gate at 0 V the source-gate
voltage is about 0.5 V, below the threshold of either PMOS flavour. This was
found on paper, before the cell was simulated, and the switches are NMOS,
whose gate-source voltage is about 1.3 V when on.

Bench current counted in the supply current
-------------------------------------------

The first fixture fed the 10 uA bench current from the kurtrim supply, so
the system bench would have counted it in ``idd_ua``. The bench current now
has a source of its own.

Phase margin read as 378 degrees
--------------------------------

With the planted Miller fault (Cc returned to the a input), tia_loop printed
a phase margin of 378 degrees at typical, which passed the row. The loop
phase climbs past +180 degrees and the margin was taken from the unwrapped
phase. The margin is now the angle between T and -1 at every unity crossing,
the worst of them, and the fault reads 17.9 degrees at typical, 24.3 at
slow_cold and 40.9 at fast_hot. A test with a phase of +198 degrees at the
crossing covers it.
