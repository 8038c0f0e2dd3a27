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
at typical and 49.2 dB at fast_hot, still short of the 56 dB target there.
A wider mirror (64 and 96 um at L = 8 um, 64 um at L = 4 um) moved it by
less than 0.5 dB. The runs at the crossings later showed that no sizing in
this topology reaches 56 dB at the hot, fast-PMOS corners, and the slicer
was auto-zeroed instead (see the notes on the re-centred op-amp below).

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

Stage-1 pair in triode at a hot crossing
----------------------------------------

At ff, 1.98 V, 85 C with resistors high, the first cut's 360 by 0.5 um pair
had a Vsd 3 mV below its Vdsat (margins bench). In weak inversion at 85 C
the lvt pair needs very little Vsg, while I RL is at its highest. A
100 by 1.5 um pair in moderate inversion and RL of 15 kOhm give 0.31 V of
margin there.

Stage-2 mirror side in triode at fs, 1.98 V, 85 C
-------------------------------------------------

With resistors low, the stage-2 device on the mirror side read 0.08 V below
its Vdsat and A0 with ``out`` at vref was 42.8 dB. The standard-Vt mirror
diode sat near 0.7 V, well above ``out``. An lvt mirror of 100 by 8 um in
weak inversion brought the diode near 0.5 V.

No window for the stage-2 source node
-------------------------------------

With the trial sizes of the design review (stage-2 pair 300 by 6 um, well
on the tail) the stage-2 tail kept 0.283 V at sf, 1.62 V, -20 C while the
stage-2 devices kept only 0.109 V at fs, 1.98 V, 85 C, so no RL served
both. With the well on vdd the body effect raises Vsg2 by about 0.2 V at
fs, 1.98 V but only by about 0.05 V at sf, 1.62 V, which narrows the spread
of the source node. With the old RL the stage-2 tail then fell to 0.231 V
at sf, 1.62 V, -20 C, and RL of 15 kOhm met every condition.

RL mismatch over budget at 1.41 um
----------------------------------

A 1.41 um wide RL gave 0.33 mV for the RL term of the offset budget at
fast_hot, against 0.3 mV. The budget now takes RL at 2.85 um wide.

DAC reference sink out of headroom
----------------------------------

The re-run budget first chose 1.5 um wide DAC units, which left the vbdac
sink 0.20 V of headroom at slow_cold. The budget now checks 0.3 V of sink
headroom, which selects 4 um units.

A failed measure that kept sweeping
-----------------------------------

When the coarse sweep of the margins bench found no crossing, the fine
sweep ran with the coarse limits and a 2 uV step, 35,000 points. The limits
are now unset before the fine sweep, so the run stops and the rows read as
not measured.

Vectors lost between plots in control loops
-------------------------------------------

In the drift and slicer benches, a vector made with ``let`` after an
operating point belongs to that point's plot and is gone once the next
analysis makes a new plot, which gave "RHS invalid" errors. drift now keeps
its code in ``set`` variables. The slicer bench keeps its bisection in
vectors of the const plot, since ``$&`` prints only six digits.

Mirror pieces in the layout
---------------------------

The first LVS of kt_core found the NMOS mirror at 24 um against 48 um. The
common-centroid procedure of the layout script, asked for two pieces a side
in one row, placed one. The mirror row now asks for twice the pieces and
takes a single A B B A row.

DAC bit 5 clumped in two columns
--------------------------------

The first assignment of DAC units to array sites sorted them by distance
from the centre, which put the 32 units of bit 5 in two columns. The units
are now assigned by interleaving the bits, so bits 1 to 5 all have their
centroid at the centre of the array.

Cf in one row of MIM units
--------------------------

Drawn as two columns in one row, Cf stopped the layout script: with a single
row the kit's MIM generator draws no metal4 of the top plate up to the
array's edge, so the script found no top-plate stub to strap. Cf is drawn as
one column of two units, which leaves the script unchanged.

Model output held by a hard clamp
---------------------------------

The first model kept its full gain up to a clamp at the rails, so after a
decision that drove ``out`` to a rail it came back with the 33 us time
constant of its dominant pole. The 200-seed run at tt reached 1.39 mV. The
transistors lose gain well before the rail, and the model now does the same
through two walls fitted to their open-loop transfer, with the gain-bandwidth
kept. The worst seed at tt fell to 0.88 mV (still with the half-step fault
below), and a step through the trip point now crosses vref within 5% of the
time the extracted core takes.

No two-pole fit at the loop crossing
------------------------------------

With a dominant and one second pole, the model's fit stopped at every corner:
the open-loop gain of the core falls a decade below its corner with only 84 to
88 deg of lag, which a second pole cannot give. The model has a zero with its
second pole, fitted so that gain and phase agree where the loop gain crosses 1.

Half-step unit at half its current in the model
-----------------------------------------------

The model gave the half-step unit half a unit's current. In kt_trimdac it is a
whole unit, and it shifts the offset by half a step because it goes into b
alone instead of moving from b to a. The model's half-step shift was 0.22 mV
against 0.45 mV at fast_hot, so the trimmed offsets sat a quarter step low and
the worst of 200 seeds reached 0.84 to 0.92 mV. Comparing the model's trim
transfer with the extracted core's at every code (transfer_error_mv, 0.87 mV
then) showed it. The bench now takes the unit's current from that shift, and
the transfer agrees within 0.03 mV.

Pair widening the end steps in the model
----------------------------------------

With the tail current of the model's tanh pair set for gm/Id of 18, the end
steps of the trim came out 6.5% wider than the middle ones, against 1.9% on the
extracted core, and the transfer was 0.6 to 0.9 mV off at codes 0 and 63. The
bench now takes the pair's large-signal limit from that widening.

Calibrations chained in one ngspice run
---------------------------------------

The model bench first ran 50 seeds in each ngspice process, chained by
``alterparam`` and ``reset``. Under signoff's start-up file two seeds of one
chain at tt ended two codes and one code off their result in a run of their
own, while the same chain in a plain ngspice and any short chain gave the
right codes. Each seed now has an ngspice run of its own, which costs about
0.7 s of start-up a seed.

Monte Carlo of the extracted core
---------------------------------

Thirty copies of the extracted kt_core with mismatch in one operating point
ran 13 minutes and took 6.8 GB without finishing. The model bench takes the
spread of the untrimmed offset from 50 copies of the two stages' leaf
schematics instead (4 s), and the units' spread from 200 copies of the unit
stack. Both are the kit's mismatch at the drawn sizes, without the layout's
wires, which carry no mismatch in the extraction.

Decisions sampled before out had crossed vref
---------------------------------------------

With six-clock bit windows the search sampled ``cmp`` 40 us after each code
change. From a rail, ``out`` needs 23 to 39 us to cross vref with half a step
of residual on the extracted core (settle bench), so a trial half a step past
the trip point could be read on the wrong side. With -15 mV planted at
typical the search ended on code 49 where 50 is right. The windows are now
nine clocks with ``az`` high for all but the last four, so the sample comes
70 us after the change and the float stays 40 us. The same case ends on code
50 (trim_ends).

Held DAC bias pulled to vss by its own switch
---------------------------------------------

The first hold switch of vbdac was an NMOS alone. With ``on`` low nothing
drives the held node, and before the first enable the operating point put it
at 0.03 V through the NMOS junction. The first calibration then started with
the units overdriven and recovered only through the 370 kOhm filter, and the
trimmed offset at typical rose from 0.34 to 0.48 mV. A PMOS in parallel,
whose junction to vdd balances the NMOS one, keeps the held node above its
bias at every corner, and the offset came back to 0.33 mV.

Hold switch closed before the reference was back
------------------------------------------------

The first delay of the hold switch, a MOS capacitor of 8 by 8 um, closed it
3 to 6 us after wake while the DAC reference was still 5 to 36 mV off, which
moved the held vbdac by 0.14 to 0.83 mV. A 20 by 16 um capacitor closes it
13 to 27 us after wake, when the reference is within 0.1 mV.

Leaking pull-up on vbdac
------------------------

The minimum-length PMOS that pulled vbdac to vdd while ``en`` was low leaked
about 9.5 nA at fast_hot while it was off. Across the filter that is 3.5 mV,
so the units ran about 2.6% weak in every mode. The pull-up is gone, because
the hold switch now decides the level of vbdac while ``on`` is low.

Reset test blind to a one-flop synchroniser
-------------------------------------------

The reset test made ``cmp`` known from the moment the slicer had settled, so
a search with one synchronising flop, which samples 30 us into the float,
passed every check. ``cmp`` is now unknown except 0.1 us either side of its
sampling edge. A monitor that read the outputs at the same instant as the
next stimulus changed ``en`` gave false reset failures and now reads half a
nanosecond after the edge.

A standby slip that the short standby did not show
--------------------------------------------------

Two slips of the vbdac hold switch were tried as planted faults. With the
switch driven by ``on`` instead of its delayed phase, and with its PMOS
driven by the phase of its NMOS, the standby bench at typical still woke in
20 us with the offset moved by only 0.22 and 0.24 mV, because 160 us of
standby lets the held node move little. The second slip is kept and aimed at
the 40 ms standby at 85 C instead, where the held node rises by 193 mV and
the offset after wake reaches 5.1 mV at fast_hot (long_standby).

Model transients stalled by mode-dependent time constants
---------------------------------------------------------

The first model with one set of poles for each mode wrote the mode's time
constants as coefficients on separate ``ddt()`` terms. After each clock edge
the calibration transients crawled at sub-picosecond steps. The model now has
one chain a mode with constant coefficients inside a single ``ddt``, and
``cal`` blends their outputs.

Amplify mode fitted with one pole-zero pair
-------------------------------------------

Once the model's own output resistance was taken out of the fitted gain, a
dominant pole, a second pole and one zero missed amplify mode by 8.5 degrees
in the band, and the bandwidth error rose to 8.8%. A second pole-zero pair,
for the doublet of the feedback network near 40 kHz and the lead of the
Miller zero near 1 MHz, brought the error to 3.1 to 3.6%.

Mismatch decks of many core copies
----------------------------------

The set-up time of the kit's mismatch grows with the square of the devices
in one deck, so ten leaf cores in one run took 170 s and 2.7 GB. Each of the
200 core copies now has an ngspice run and a seed of its own. The same copies
give 1.13 mV of spread under plain ngspice and 1.27 mV under signoff's
start-up file, so these runs go through signoff's header only.
