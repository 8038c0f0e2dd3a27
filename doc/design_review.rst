Design review
=============

The plan of kurtrim was reviewed before any circuit was drawn. The reviewers
had the specification and the plan only, and worked concrete cases through it
by hand: headroom, range and stability at the worst corner, the search
sequence, and the CPU time of the benches. The figures in the failing cases are
their hand calculations, not simulations. Each finding below was fixed in the
plan before the first cell was drawn, and no limit was eased. The last column
names the bench, test or run that shows the fix holds; where that run does not
exist yet, the row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With the half-step unit in side a, a search that keeps a bit while the
       residual is negative rounds down twice. The code becomes
       floor(c0 - 1/2) and the residual lands between -1.5 and -0.5 step
       (-1.16 mV at typical for c0 = 40.45).
     - Blocks offset_after_trim and offset_after_trim_seeds
     - During calibration the half-step unit is steered into side b, and it
       is dumped to vss in amplify mode (kt_trimdac, MSHB and MSHD). Side a
       is the inn drain, a 1 raises ``out``, and the search keeps a bit while
       ``out`` stays below the trip point.
     - logic bench (every code, and each transition exactly and either
       side, through a comparator model); ``tests/test_sar.py`` in d_cosim;
       system bench, offset_after_trim
   * - 2
     - Tian's probe placed at ``out`` opens no loop, because Cc, Rf and Cf all
       meet at ``out`` inside kt_core. Splitting the stage-2 output also opens
       the Miller loop, which crosses unity near 4.3 MHz.
     - Blocks phase_margin
     - The probe sits at fb, between kt_core's fb port and S_fb. The Miller
       loop stays closed inside kt_core.
     - tia_loop; the planted fault ``miller_to_a`` must fail phase_margin
   * - 3
     - An NMOS-pair second stage left its output device in triode between
       0.39 and 0.47 V, inside the slicer window and at the 0.5 V dark level.
       With resistors high, fast NMOS and 85 C the trip point sat 70 mV into
       triode, about 1 mV of error.
     - Blocks offset_after_trim at a crossing
     - Stage 2 is a PMOS pair with an NMOS mirror load, and the stage-1 loads
       return to vss, so ``out`` keeps full gain from about 0.2 V up to
       about I RL + abs(Vtp2).
     - margins (A0 and the stage-2 margins with ``out`` at vref) at every
       corner and crossing
   * - 4
     - A0 at fast_hot was about 300, so the slicer term (0.1 V / A0) was
       0.33 mV and the residual budget reached 1.01 mV.
     - Blocks offset_after_trim and offset_after_trim_seeds
     - Target of 56 dB for A0 with ``out`` at the trip point at every corner,
       and a slicer trip of 0.5 V +- 0.1 V. The budget was recomputed to
       0.80 mV.
     - Superseded by findings 21 and 22: the slicer is auto-zeroed, and A0
       with ``out`` at vref must be at least 40 dB (margins,
       margin_a0_at_vref)
   * - 5
     - The pfet_01v8 card needs a source-gate voltage near 0.95 V at
       slow_cold, which leaves the stage-1 tail 0.16 V at 1.62 V.
     - Blocks the rows at slow_cold
     - The pair flavour is chosen from an operating point at slow_cold. Both
       pairs are pfet_01v8_lvt, with the larger area that its matching needs.
     - margins bench, stretch rows margin_tail1_vsd and margin_tail2_vsd
   * - 6
     - gm1 rises by 16 to 19% at -20 C, so 31 steps gave only 20.9 mV of
       upward range, and a seed with a 6% low DAC mirror gave 19.7 mV.
     - Degrades margin on trim_range_up
     - The step is at least 0.69 mV at slow_cold and the DAC reference
       mirror is matched to 1%.
     - trim_range, 30 seeds at every corner
   * - 7
     - The 200-seed row runs on the model alone, and a model DAC with one
       step hides the midscale transition, where about a quarter of the seeds
       end and a binary DAC is least linear.
     - Degrades margin on offset_after_trim_seeds
     - Each model seed draws its 63 unit currents and the half-step unit
       from the kit's mismatch at the unit's area (a Monte Carlo of 200 unit
       stacks at the corner), as well as its offset. Each bit's mean unit
       current comes from the transistors at the untrimmed code, the MSB from
       the 011111 to 100000 transition.
     - model bench: offset_after_trim_seeds at every corner, and
       transfer_error_mv (model against extracted core at all 64 codes)
   * - 8
     - The noise budget used 20 pF and an en that does not grow with
       temperature. With Cpd + Cf + Cin near 24 pF the fast_hot total
       reached 132 pA.
     - Degrades the stretch noise row
     - The budget uses en times 2 pi 24 pF, with en at most 20 nV/rtHz at
       85 C.
     - tia_noise at every corner
   * - 9
     - At the first time limits CI needed about 267 CPU minutes, over
       30 minutes on 8 cores.
     - Degrades the CI aim
     - Operating-point decks under 10 s, the whole-circuit transient under
       3 minutes, and the compensation fault aimed at tia_loop.
     - CI run time, recorded in the README
   * - 10
     - Rf reaches 238 to 243 kOhm with resistors high, fast process and
       85 C when the resistor is thin, close to the 250 kOhm limit.
     - Degrades margin on transimpedance
     - Rf is at least 1 um wide.
     - transimpedance at every corner and crossing
   * - 11
     - ``done`` rose with the fall of ``cal``, while ``out`` still needed
       several time constants to come back from the rail.
     - Degrades the system bench
     - ``done`` rises two clocks after ``cal`` falls.
     - logic bench; ``tests/test_sar.py``; system bench
   * - --
     - A seventh DAC bit would halve the residual step.
     - Not taken
     - The specification fixes a 6-bit DAC, so the residual is closed with DC
       gain and a narrow slicer window instead (findings 3 and 4).
     - --

Review of the first cut
-----------------------

The first whole circuit met every row at the three locked corners on the
schematic. It was then read as a design review and run outside CI at the
crossings of the specification's ranges (process skews against supply and
temperature ends, and resistors against transistors) and in cases that its
own benches did not cover. The failing cases below come from those runs, on
the schematic. The fixes were built and are covered as the last column says.
The crossing corners are those of ``signoff/crossings.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by

   * - 12
     - At fs, 1.98 V, 85 C with resistors low, the stage-2 device on the
       mirror side was in triode (Vsd 0.12 V against a Vdsat of 0.20 V).
       Stage-2 gain fell to 28, A0 to 39 dB, and with the fixed slicer trip
       at 0.542 V the trimmed offset reached 1.002 mV on one of three seeds.
     - Broke offset_after_trim at a crossing
     - An lvt NMOS mirror (100/8 in weak inversion), the stage-2 pair's
       n-well on vdd, and RL lowered to 15 kOhm. The body effect then raises
       Vsg2 most where the supply is high and the PMOS fast, which narrows
       the spread of the stage-2 source node. The mirror-side margin (Vsd
       minus Vdsat) went from -0.08 V to 0.19 V there, and A0 with out at vref from 42.8 dB to 49.2 dB (crossings run).
     - margins (stage2_mirror_sat_v, a0_vref_db) at every corner and
       crossing; offset_after_trim with three seeds at every crossing in
       signoff/crossings.toml
   * - 13
     - At ff, 1.98 V, 85 C with resistors high, the weak-inversion stage-1
       pair was in triode (Vsd 0.075 V), and stage-1 gain fell from 4.9 to
       1.7.
     - Eroded every gain-dependent margin
     - A 100/1.5 pair in moderate inversion, whose Vsg stays near 0.35 V at
       85 C, and RL of 15 kOhm. The pair's Vsd minus Vdsat is at least 0.31 V
       at every corner and crossing. Iu was re-sized to about 110 nA for the
       new gm1, and the offset budget was re-run.
     - margins (pair1_sat_v) at every corner and crossing; budget bench;
       trim_range
   * - 14
     - out ran out of headroom at fast_hot, with the transimpedance 1% low at
       1.16 uA.
     - Eroded the linear range
     - The re-centring moved the 1% point to about 1.3 to 1.8 uA at the hot
       corners. The aim of 2 uA stays out of reach in this topology (finding
       21), so the linear range is stated per corner and listed as an unmet
       aim.
     - linear_range at every corner and crossing (stretch row); README
   * - 15
     - The mirror diode sat at 0.68 V while out sat at 0.5 V, so the stage-2
       systematic offset drifted with temperature: 1.28 mV at fast_hot
       without mismatch.
     - Eroded the drift row outside typical
     - As finding 12: the lvt mirror's diode sits near 0.5 V, close to out.
     - drift at typical in CI (30 seeds); at the other corners by signoff
       sim, outside CI
   * - 16
     - The noise bench ran only at code 100000, where the DAC reference noise
       cancels between a and b. At the end codes the input noise was 118 pA
       at typical and 140 pA at fast_hot.
     - Eroded input_noise and the typical stretch row
     - tia_noise reports the worst of codes 000000, 100000 and 111111 and the
       code. vbdac is filtered by 369 kOhm of res_high_po into the units'
       gate capacitance, the DAC reference is 23 units, and the bias NMOS
       devices are 8/8.
     - tia_noise at every corner and crossing
   * - 17
     - res_high_po of 1 and 1.5 um width and MIM plates above 30 um a side
       cannot be drawn.
     - Blocked the layout
     - RL 2.85 um, Rf and Rz 1.41 um wide; Cc nine and Cf two MIM units.
     - DRC and LVS of kt_core in signoff/kt_core.toml
   * - 18
     - The margins bench swept the input by 5 mV and never reached out = vref
       at fs, 85 C, where the untrimmed offset is 10 mV.
     - Hid a failing case
     - The sweep covers 35 mV each side, then a fine sweep finds the slope,
       and a failed measure stops the bench.
     - margins at fs_1v98_hot_rlow in signoff/crossings.toml
   * - 19
     - Every seed of the system bench ended within two codes of 100000, so
       the search was never run near the ends of its range on transistors.
     - Left the range untested
     - trim_ends plants 15 mV of either sign in series with the inp gate (the
       same as a threshold shift of that device) and runs the whole circuit
       through the search.
     - trim_ends_offset at every corner and crossing
   * - 20
     - cal switches S_pd, S_fb, S_park and S_short on one edge with no break-
       before-make, so fb, still at the last calibration level of out, meets
       vref for an instant.
     - Cosmetic on the bench, matters for a shared vref
     - Not changed. The transient is stated in the README, and a vref shared
       with other blocks needs its own bypass.
     - system bench waveform (v(vref) is saved)
   * - 21
     - Re-sizing within the topology cannot lift A0 with out at the trip
       point above about 41 dB at fs, 1.98 V, 85 C, nor reach 2 uA of linear
       range there.
     - Blocked the 56 dB margin of finding 4
     - The trimmed offset is freed from A0 by the auto-zeroed slicer (finding
       22). The 56 dB target was set for the fixed trip point that the auto-
       zero removes, so it is replaced by A0 of at least 40 dB with out at
       vref. The linear range is stated per corner.
     - margins (a0_vref_db) at every corner and crossing; linear_range
   * - 22
     - With a fixed inverter trip point the trimmed offset carried (Vtrip -
       vref)/A0, 0.45 mV at fs, 1.98 V, 85 C.
     - Broke offset_after_trim at a crossing
     - The slicer is auto-zeroed through a 1 pF Cs, so it compares out with
       vref. New az output of the logic and port of kt_switches and kurtrim.
     - slicer (slicer_shift) at every corner and crossing; system and
       trim_ends at every corner and crossing

Review of the auto-zeroed slicer
--------------------------------

Findings 21 and 22 changed the architecture, so the change was read by one
fresh reviewer with the specification, the plan and those findings, by
reading and arithmetic. The leakage figures in finding 23 are the kit's cell
data scaled by hand, and finding 27 comes from a trial of the slicer at six
corners.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by

   * - 23
     - The slicer input x floats on Cs from auto-zero to sample, up to 380 us
       for the last bit. An off PMOS on x leaks nanoamperes at 85 C, so the
       decision would come from the leakage.
     - Blocked offset_after_trim at the hot corners
     - Only NMOS touch x (S_az 0.42/0.15, S_x 0.42/1). az is high again for
       the first two clocks of every bit window, so x floats 40 us before
       each sample. Cs is 1 pF.
     - slicer at every corner and crossing, with 5 seeds at fast_hot and 3 at
       fs_1v98_hot_rlow and ff_1v98_hot_rhigh
   * - 24
     - The operation table had no az row and no switch to hold the plate at
       vref, so Cs would store out against the trip point and the MSB
       decision would have no overdrive.
     - Blocked the function
     - az row in the table; S_plate, S_slice, S_az and S_x; S_slice on only
       with cal and not az, and only once S_az is open; S_az gated with cal
       in the cell.
     - tests/test_sar.py in d_cosim and the logic bench in Icarus: az
       implies cal, and az falls four clocks before each decision edge, so
       the two-flop synchroniser samples at least two clocks after it, for
       offsets of both signs; system bench
   * - 25
     - An unlimited model output would drive x below vss at slow_cold and
       discharge Cs through the switch junctions.
     - Blocks offset_after_trim_seeds
     - The model's gain falls smoothly towards each rail through two walls
       fitted to the open-loop transfer that the block bench sweeps at the
       same corner, and its output is clamped smoothly to the range of that
       sweep.
     - model bench: out_min_v and out_max_v over the 200 seeds, x_min_v and
       x_max_v in the four seeds run again with the transistors of
       kt_switches (x stays within -5 mV of vss), switches_code_changes (0 at
       every corner), and settle_error_pct against the extracted core
   * - 26
     - An operating point cannot see a slicer coupled through Cs: the drift
       bench's search read the same cmp for every bit, and the margins
       bench's DC trip sweep no longer moved x.
     - Broke the drift row and the slicer margin
     - drift decides each bit on v(out) - v(vref) and prints its code.
       margins measures A0 with out at vref and has no trip sweep. The
       comparison point comes from the transient slicer bench. A failed
       measure fails its bench.
     - drift (code, vos_27_mv); margins; slicer
   * - 27
     - The restoring inverter's own trip point is never auto-zeroed, while
       the slicer inverter rests near 0.5 V with a gain near 80, so the
       comparison point sat 5.8 mV from vref at fast_hot and 8.2 mV at fs,
       1.98 V, 85 C. One seed drew 86 uA in the stage after the slicer during
       az.
     - Eroded the slicer row
     - A replica of the slicer inverter follows it, so the next stage trips
       where the slicer rests. Long-channel inverters after the replica hold
       the cell under 5 uA during az.
     - slicer (shift_mv, az_current_ua) at every corner and crossing

Review of the model
-------------------

The model was built after the core was drawn, and its bench compares it with
the extracted core at each corner. The figures below come from
``signoff sim signoff/kurtrim.toml model`` at each corner (model against
extracted core), unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 28
     - A decision 0.45 mV (about half a step) past the trip point, right
       after one 5 mV on the other side, takes 35 us at tt, 33 us at
       fast_hot and 41 us at slow_cold for ``out`` to cross vref on the
       extracted core. The search samples ``cmp`` 40 us after each code
       change. A seed whose residual sits within about half a step of a
       transition can then end one code off: the worst of 200 seeds is
       0.66, 0.72 and 0.66 mV at tt, slow_cold and fast_hot against half
       steps of 0.41, 0.36 and 0.45 mV.
     - Erodes margin on offset_after_trim_seeds (28% left at slow_cold)
     - None for now. The row holds at every corner, and a longer bit window
       (DECIDE = 8 gives 60 us, calibration about 680 us) changes the
       search timing of the plan, so it waits for its own review.
     - model bench: vos_worst_mv, settle_transistors_us and
       settle_model_us
   * - 29
     - A dominant pole at the -3 dB corner of the open-loop gain and one
       second pole cannot give the gain and phase where the loop gain crosses
       1: at tt the transistors show 87.8 deg of lag with the gain 74 times
       below A0, which a second pole can only add to. A pole-zero doublet of
       the compensation lifts the mid band.
     - Blocked model_bandwidth (no fit at any corner)
     - The model has a zero with its second pole, (1 + s/zero) /
       (1 + s/pole2), both fitted at the loop crossing.
     - model_bandwidth at every corner; ``tests/test_model.py`` (fits of a
       known response)


Review of the IP as built, and of the plan beyond the specification
--------------------------------------------------------------------

The IP with every row met was read again as a design review: the leaf
netlists, the layout script, the model and its bench, the logic and the raw
files of a full run on a clean clone. The plan was then extended with
standby, the ambient-light DAC and gain settings, and that extension was read
by one fresh reviewer with only the specification and the plan, by arithmetic
and without simulation. Findings 30 to 37 came from the first reading and 37
to 41 from the second. The figures in the last two columns come from the runs
named there, on the extracted core with kt_bias and kt_switches as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 30
     - With -15 mV planted at typical, trim_ends ended on code 49 where 50
       is right (0.56 mV where 0.26 mV was due). In the code-50 window
       ``out`` was still falling at the sample, 40 us after the code
       change, and a step through the trip point took 33 to 41 us.
     - Eroded offset_after_trim and trim_ends to about half their margin
     - Bit windows of DECIDE = 9 clocks with ``az`` high for all but the
       last four, so the sample comes 70 us after the code change while x
       still floats exactly 40 us. Calibration ends 735 us after ``en``.
       The same case now ends on code 50 with 0.27 mV (0.33 step).
     - settle_margin at every corner and crossing (``benches/settle.sp``);
       trim_ends_steps (at most 0.65 step); the logic bench checks that
       the code is constant for DECIDE - 2 clocks before every sample
   * - 31
     - The three seeds of the system bench were all under 1 mV before
       trim, so a search or DAC stuck at 100000 passed
       offset_after_trim.
     - Hid a failing case
     - The system bench plants 4 mV at the inp gate, so the search moves
       about five codes on every seed. It prints the code, the size of one
       step at the final code (a bench-only probe in the d_cosim wrapper
       moves the code by one after the pulse) and the offset in steps.
     - offset_after_trim; fault dac_bias_off (the DAC reference sink's
       gate on vss) fails it with 4.0 mV at typical
   * - 32
     - The model drew its 200 offsets from a spread 20% narrower than the
       30 whole-circuit seeds.
     - Eroded the trust in offset_after_trim_seeds
     - Each of the 200 calibrations takes its untrimmed offset from one of
       200 copies of the whole core from its leaf schematics, each with the
       DAC at 100000 and a kt_bias and bench current of its own, scaled to
       the spread of 30 seeds of the whole circuit on the extracted core at
       the same corner. Unscaled, the copies gave 1.27 mV against 1.25 mV at
       typical on one draw, and 1.09 against 0.96 mV once new devices
       reordered the draw.
     - model_untrimmed_sigma and the goal model_spread_agreement (0.9 to
       1.1 of margin_untrimmed_sigma at tt)
   * - 33
     - Every model calibration used an ideal slicer, and the four seeds
       rerun with the transistor switches were printed but not judged.
     - Hid a failing case
     - The model's slicer trips at vref plus the comparison point that the
       bench measures on the transistors at the same corner, plus a kT/C
       draw of Cs held at every fall of ``az``. The four seeds rerun with the
       transistor switches end on the same code, and their offset moves by
       0.001 mV at every corner.
     - switches_code_changes (at most 0) and switches_offset_change_mv (at
       most 0.1 mV) at every corner
   * - 34
     - The model's second pole and zero were fitted at one frequency on a
       bench that loads the core in neither mode, with the output
       resistance and the unit drain level typed in.
     - Eroded model_bandwidth
     - The open loop is fitted from 100 Hz to twice the loop crossing in
       each mode as it is loaded, with a dominant pole and two pole-zero
       pairs a mode, and the output resistance and the a and b levels come
       from the operating point. The bandwidth error is 3.5, 3.6 and 3.1%.
     - model_bandwidth; ``tests/test_model.py`` (fits of known responses)
   * - 35
     - The slicer, drift and trim_range decks ran ``op`` and ``meas`` in
       control loops that reuse vector names, so a failed analysis could
       leave the previous value to be printed.
     - Could hide a failing case
     - Every deck that runs an analysis in a loop (slicer, settle, drift,
       long_standby) destroys the old plots, sets each result to a
       sentinel before the analysis and stops with ``quit 1`` when the
       sentinel is still there. trim_range runs no loop.
     - ``tests/test_decks.py`` runs ``tests/cases/stale_measure.cir``,
       whose second measure fails, and expects exit status 1 with only
       the first figure printed
   * - 36
     - Smaller items: the S_pd and vbdac notes were wrong, the reset test's
       counts gated nothing, the model's transistor-switch runs shared one
       run folder, drift_mv was not what its name says, about 31% of
       kt_core was empty and a and b ran unshielded beside ``cal``,
       ``out`` and ``fb``.
     - Cosmetic to margin
     - The S_pd note gives about 750 Ohm. The vbdac note no longer claims
       the filter has settled by the first decision. The logic runner
       fails when the reset test completes fewer searches or samples than
       it plans. drift prints change_mv beside drift_mv, and the deck says
       that drift_mv is the larger offset at the two ends of the range.
       The floorplan and the shielding of a and b are not done yet: they
       belong to the drawing of the whole IP.
     - ``tests/test_logic_runner.py``; drift; the layout items stand in
       ``signoff/pending``
   * - 37
     - DECIDE = 8 gives 60 us against an estimated 47 to 56 us for a
       crossing from the rail at slow_cold, short of 1.5 times.
     - Blocked settle_margin at slow_cold
     - The crossings were measured instead of estimated: 28.0, 36.8 and
       22.9 us at tt, slow_cold and fast_hot, and at most 38.7 us at
       sf_1v62_cold_rhigh and ss_1v98_cold_rhigh. DECIDE = 9 gives 70 us,
       at least 1.81 times the slowest. Longer windows were chosen over a
       faster comparator mode because they leave the comparison point and
       the drawn core as they are.
     - settle_margin at every corner and crossing; trim_ends at
       slow_cold
   * - 40
     - Waking with the DAC bias re-settling from its rail takes about
       80 us of slew and a 37 us time constant at slow_cold, a gate held
       at its bias keeps 7 uA of trim units flowing in standby, and
       uncancelled photocurrent pulls ``pd`` to a junction clamp.
     - Blocked wake_time and standby_current
     - vbdac is held on its filter by a transmission gate that opens with
       ``on`` and closes 13 to 27 us after wake, once the reference is
       back. The steering switches of every DAC bit are gated with ``on``,
       so the units are cut in series. With ``on`` low S_pd opens and
       S_park and S_short hold ``pd`` and inn at vref, while S_fb keeps
       ``out`` at vref through Rf. WAKE = 2 clocks.
     - wake_time, wake_offset, wake_pulse and standby_current (standby
       bench); standby_offset (long_standby, 40 ms at fast_hot); fault
       hold_wrong_phase
   * - 41
     - 1 nA of leakage from kt_ambient into ``pd`` adds 0.20 to 0.24 mV at
       fast_hot, which the trim cannot see, and the Rf and Cf switches on
       ``fb`` had no leakage limit.
     - Erodes offset_after_trim to a few tens of uV of margin
     - Not built yet: kt_ambient and the switched feedback network come
       with the ambient-light DAC and the gain settings.
     - the system bench at fast_hot and the hot crossings, once those
       blocks exist; both stand in ``signoff/pending``
   * - 42
     - Supply figures counted vdd alone, unsaid; kt_bias sinks the 10 uA
       bench current in standby, so a frame budget from them was ninefold
       low.
     - Documents only
     - Each supply figure says vdd alone; the frame average adds the bench
       current.
     - tests/test_datasheet.py (frame text)
