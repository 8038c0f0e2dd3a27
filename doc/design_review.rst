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
     - ``tests/test_sar.py`` sweeps offsets of both signs through an ideal
       comparator and checks the end code; system bench, offset_after_trim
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
     - margins bench (A0 with ``out`` at the trip point, every corner); the
       crossing runs are not made yet
   * - 4
     - A0 at fast_hot was about 300, so the slicer term (0.1 V / A0) was
       0.33 mV and the residual budget reached 1.01 mV.
     - Blocks offset_after_trim and offset_after_trim_seeds
     - Target of 56 dB for A0 with ``out`` at the trip point at every corner,
       and a slicer trip of 0.5 V +- 0.1 V. The budget was recomputed to
       0.80 mV.
     - margins bench, stretch rows margin_a0_at_trip and margin_slicer_trip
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
     - Each model seed draws its 63 unit currents from the kit's mismatch at
       the unit's area, as well as its offset.
     - model bench, not built yet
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
     - transimpedance at every corner; the crossing runs are not made yet
   * - 11
     - ``done`` rose with the fall of ``cal``, while ``out`` still needed
       several time constants to come back from the rail.
     - Degrades the system bench
     - ``done`` rises two clocks after ``cal`` falls.
     - ``tests/test_sar.py``; system bench
   * - --
     - A seventh DAC bit would halve the residual step.
     - Not taken
     - The specification fixes a 6-bit DAC, so the residual is closed with DC
       gain and a narrow slicer window instead (findings 3 and 4).
     - --
