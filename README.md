# kurtrim

kurtrim is the photodiode front end of the PPG channel of a wearable chip, on SKY130 at 1.8 V. A two-stage Miller op-amp holds the photodiode at a 0.5 V reference, and the photocurrent flows through a 200 kOhm res_high_po resistor in parallel with a 3 pF MIM capacitor, so `out` moves by 200 mV per microampere. When `en` rises, the amplifier trims its own offset before the LED driver starts. Switches open the loop and short the inputs, the op-amp becomes its own comparator, an auto-zeroed inverter compares its output with vref, and a successive-approximation search sets a 6-bit current DAC that steers current into one first-stage load resistor or the other. Then the loop closes and `done` rises.

```
                       kt_feedback: Rf 200k || Cf 3p
                  fb +--------/\/\/\----||---------+
                     |                             |
                   S_fb (amplify)                  |
                     |                             |
 pd --S_pd--+------ inn -->|- kt_stage1 -a,b->| kt_stage2 |-+--> out (10 pF)
            |              |  lvt PMOS pair |  lvt PMOS pair  |
         S_short   vref -->|+ RL a, RL b    |  lvt NMOS mirror|        S_az
 pd --S_park-- vref             ^              Miller Cc, Rz to b      +--/ --+
                                |                  out --S_slice--+     |      |
                                |                 vref --S_plate--+-||--x-->o--+--> replica --> cmp
                                |                                   Cs  |
                  kt_trimdac: 63 units steered into a or b,           S_x to vss
                  half-step unit into b during calibration
 ibias --> kt_bias --> vbp (tails), vbdac (DAC units, filtered); on low parks vbp and holds vbdac
 clk, en, cmp, sleep --> kurtrim_sar --> t[5:0], cal, az, on, done
```

## Operation

| Mode | en | on | cal | az | S_pd | S_fb | S_park, S_short | S_plate | S_slice | S_az | S_x | Behaviour |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| off | 0 | 0 | 0 | 0 | off | on | on | on | off | off | on | mirrors off, logic in reset, code 100000, `pd` parked at vref |
| auto-zero | 1 | 1 | 1 | 1 | off | off | on | on | off | on | off | open loop, inputs shorted; Cs stores vref against the slicer's own trip point |
| compare | 1 | 1 | 1 | 0 | off | off | on | off | on | off | off | the slicer compares `out` with vref, and the search decides |
| amplify | 1 | 1 | 0 | 0 | on | on | off | on | off | off | on | transimpedance amplifier; the slicer draws no current |
| standby | 1 | 0 | 0 | 0 | off | on | on | on | off | off | on | mirrors off, vbdac held and the DAC units cut, the code kept, `pd` parked at vref, `done` low |

After `en` rises the logic waits SETTLE = 16 clocks of the 100 kHz bench clock, then gives each bit DECIDE = 9 clocks, MSB first. `az` is high in every window except its last four clocks, the first window included, so the slicer's input floats for exactly 40 us before each decision edge, and only NMOS switches touch it. `cmp` passes two synchronising flops, so the sample that a decision uses is taken 20 us into the float and 70 us after the code last changed. On the extracted core `out` needs at most 38.7 us to cross vref from either rail with half a step of residual (settle bench, at sf_1v62_cold_rhigh), so the sample comes at least 1.8 times that late. The clock must run without gaps during calibration, because the slicer's input drifts on Cs while it floats. A bit is kept while `cmp` stays low, that is while `out` is still below vref. A 1 on a bit steers its current into RL a (the drain of the inn device), which raises `out`. The code is offset binary: 100000 is the untrimmed code, and the trim reported below is the code minus 32. Because the search rounds down, the half-step unit is steered into side b during calibration, so the search ends within half a step of zero. `cal` falls 16 + 6 x 9 clocks after the logic leaves reset, which is 715 us after `en` in the whole-circuit bench, and `done` follows two clocks later, at 735 us.

While `done` is high, `sleep` puts the part in standby with the trim kept. `sleep` is asynchronous and passes two synchronising flops like `cmp`, and the next clock edge acts on it, so `on` and `done` fall together two to three clocks after `sleep` rises, while t stays on its pins and `cal` and `az` stay low. When `sleep` falls, `on` rises in the same way and `done` follows WAKE = 2 clocks later. A `sleep` that rises during a search does not disturb it: the search runs to its end, `done` stays low, and the part goes into standby one clock after `cal` falls. A `sleep` pulse that is over before the search ends leaves no trace. `en` low resets the logic from any state, standby included. For example, with `sleep` high from 30.3 to 130.3 us after `done` rose, `on` and `done` fall at 60 us, `on` comes back at 160 us and `done` at 180 us.

In standby the analog top sees `on` low. Every mirror gate is parked at its rail except vbdac, which a transmission gate in kt_bias holds on the 90 pF of DAC unit gates behind its filter. The gate opens a few nanoseconds after `on` falls and closes 13 to 27 us after it rises, once the reference has come back, so the held bias is disturbed by less than 0.1 mV. The steering switches of every DAC bit are gated with `on`, so the units carry no current while their gates stay biased. S_pd opens and S_park and S_short hold `pd` and inn at vref, while S_fb stays closed so that Rf holds `out` at vref and the loop wakes from its own operating point.

| Port or parameter of kurtrim_sar | Direction or value | Function |
|---|---|---|
| clk | in | 100 kHz bench clock |
| rst_n | in | `en`, asynchronous active-low reset, released through two flops |
| cmp | in | slicer output, through two flops |
| sleep | in | standby while `done` is high, through two flops |
| t[5:0] | out | trim code |
| cal | out | calibration mode |
| az | out | auto-zero of the slicer, high only with `cal` |
| on | out | high while `en` is high, from the release of the reset, except in standby |
| done | out | calibration finished, low in standby and in the wake |
| SETTLE | 16 | clocks before the first bit window |
| DECIDE | 9 | clocks of each bit window |
| WAKE | 2 | clocks from `on` rising to `done` after standby |

The d_cosim wrapper of the benches adds one input of its own, `probe`, which is not part of kurtrim_sar. While `probe` is high, t carries the final code plus one (minus one at 111111), so a system bench can measure one trim step at the final code in amplify mode. The decks that include `benches/search.sp` drive `sleep` and `probe`.

The slicer is an inverter whose input x is coupled to a plate through a 1 pF Cs. During auto-zero the plate sits at vref and x is shorted to the inverter's output, so Cs holds vref against the inverter's own trip point. In compare, the plate moves to `out` and the inverter trips where `out` crosses vref, whatever process and temperature do to its trip point. A replica of the slicer inverter follows it, so the next stage trips where the slicer rests. S_slice closes only after S_az has opened.

`cal` switches S_pd, S_fb, S_park and S_short on one edge with no break-before-make, so at the end of calibration `fb`, still near the last calibration level of `out`, meets vref for the length of the edge. The bench's vref source has 500 Ohm and 20 pF, and a vref shared with other blocks needs its own bypass.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | in | 10 uA bench current into the NMOS reference diode |
| vref | in | 0.5 V bench reference |
| pd | in | photodiode |
| out | out | transimpedance output, 10 pF load |
| on | in | from kurtrim_sar: the mirrors, the DAC units and S_pd run while it is high |
| t0 to t5 | in | trim code from kurtrim_sar |
| cal | in | calibration mode from kurtrim_sar |
| az | in | auto-zero of the slicer from kurtrim_sar, high only with `cal` |
| cmp | out | slicer output to kurtrim_sar, high when `out` is above vref |

## Results

The sign-off figures come from `make check` on a clean clone, whose run `signoff run signoff/kurtrim.toml` simulates kt_core from its Magic extraction (capacitance only) and kt_bias and kt_switches from their schematics with estimated wire loads. Its table is written to `build/signoff/kurtrim/spec/table.md`. signoff labels these rows "on the schematic" because two blocks are still schematics, while each run's `cells.spice` holds kt_core as extracted by Magic. The model rows come from the model and are given in the Model section. Rows with seeds give the worst of the fixed-seed mismatch runs, and rows that plant an offset give the worst of both signs.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Transimpedance at 1 kHz | 150 to 250 kOhm | 195.3 | 216.8 | 172.7 |
| -3 dB bandwidth | at least 150 kHz | 322 | 255 | 391 |
| Input noise, 100 Hz to 100 kHz, worst of three codes | at most 250 pA rms | 109.8 | 94.9 | 129.2 |
| Input noise at typical (stretch) | at most 130 pA rms | 109.8 |  |  |
| Phase margin | at least 50 deg | 69.9 | 82.6 | 58.6 |
| Trim range up, 30 seeds | at least 20 mV | 25.0 | 21.8 | 28.4 |
| Trim range down, 30 seeds | at least 20 mV | 25.8 | 22.5 | 29.3 |
| Calibration time, 3 seeds | at most 1000 us | 735 | 735 | 735 |
| Output offset after trim, 4 mV planted, 3 seeds | at most 1 mV | 0.28 | 0.36 | 0.47 |
| Pulse transimpedance after calibration | 150 to 250 kOhm | 195.7 | 217.3 | 173.0 |
| Supply current from vdd after calibration, without the 10 uA bench current | at most 250 uA | 108.4 |  |  |
| Offset at -20 and 85 C after a trim at 27 C, 30 seeds (stretch) | at most 1.5 mV | 0.58 |  |  |
| Offset after trim from +15 and -15 mV planted (project row) | at most 1 mV | 0.27 | 0.30 | 0.36 |
| The same in steps of the final code (project row) | at most 0.65 | 0.33 | 0.42 | 0.39 |
| Code change to sample over the slowest crossing of vref (project row) | at least 1.5 | 2.50 | 1.90 | 3.11 |
| Slicer comparison point against vref (project row) | within 5 mV | 0.36 | 0.24 | 0.66 |
| Slicer comparison point, 5 seeds (project row) | within 5 mV |  |  | 0.78 |
| Wake time, on to done with out settled (project row) | at most 50 us | 20.0 | 20.0 | 20.0 |
| Offset after wake, 15 mV planted (project row) | at most 1 mV | 0.12 | 0.30 | 0.36 |
| Pulse transimpedance change across standby (project row) | at most 1% | 0.000 | 0.001 | 0.001 |
| Offset after a 40 ms standby at 85 C (project row) | at most 1 mV |  |  | 0.32 |
| Supply current from vdd in standby, without the 10 uA bench current (project row) | at most 1 uA | 0.0050 |  |  |

The drift row is stated at typical only. Its bench also runs at the other two corners outside CI (`signoff sim signoff/kurtrim.toml drift --corner slow_cold,fast_hot --samples 0`, extracted core, no mismatch): 0.38 mV at slow_cold and 0.48 mV at fast_hot. The figure is the larger offset at -20 and 85 C, referred to vref; its move from the 27 C offset, printed as change_mv, is 0.08 and 0.11 mV there.

kt_core alone, closed through its feedback network, is signed off as a drawn block by `signoff run signoff/kt_core.toml`: zero DRC errors in the kit's KLayout deck and in Magic, an LVS match, and a transimpedance of 194.6, 215.6 and 172.1 kOhm at tt, slow_cold and fast_hot on the extracted layout.

The trim search itself is judged by the logic bench, `benches/logic/run_logic.py`, which runs two Icarus testbenches. Both take SETTLE, DECIDE and WAKE from the design, and `--parameter DECIDE=12` runs them with another value. The first drives kurtrim_sar from a comparator model of the amplifier that answers for the code of DECIDE - 2 clocks earlier and is wrong during auto-zero and until the slicer has settled. It runs every code, every transition exactly and a 1/64 step either side, offsets beyond both ends, `en` dropped at each clock of a search and after it, the clock stopped high or low in each phase of the search, and `sleep` raised at every clock of a search and after it for one clock and for 25, or high from before the release and dropped at every clock. It checks the end code against the ideal, the timing of `cal`, `az`, `on` and `done` (with `done` exactly WAKE clocks after `on` rises), that the code is kept through standby, that `az` falls four clocks before each decision edge and implies `cal`, and that the code stays put for at least DECIDE - 2 clocks before every sample that a decision uses. The second counts output bits that are X or Z from the first assertion of `en`, while `cmp` is X whenever the search must not use it (outside 0.1 us around its sampling edge) and `sleep` is X through each search up to its last two clocks. The runner fails when the second test completes fewer searches or takes fewer samples than it plans. The logic bench of `make check` gives 0 failures over 645 searches (106 standbys, 100 wakes), 0 unknown output bits in 661 samples of 4 completed searches, and 737.5 us from `en` to `done` at the latest phase of `en` against the clock.

The flow bench, `flow/run_flow.py`, takes kurtrim_sar through the stock ORFS flow on sky130hd with slow and fast corners, a 5% derate and a hold margin of 0.1 ns, then times the routed block in OpenROAD with one corner's slack at a time. The clock is constrained at its real 10 us period, so register paths have microseconds of slack, and the setup figure is set by the 2 ns bound that the SDC puts on the asynchronous inputs `cmp`, `en` and `sleep` up to their synchronisers. The flow bench of `make check` gives a worst setup slack of 1.40 ns at the slow corner, a worst hold slack of 0.105 ns at the fast corner (a removal check of the reset), and no routing, antenna or DRC violation, in a 60 by 60 um die.

The same rows and the design margins also run at seven crossings of the specification's ranges (`signoff/crossings.toml`, see `doc/crossings.rst`), where every row is met.

The design margins are printed by the same run and gate nothing (stretch rows, from the leaf schematics, because the margins bench reads each device's own operating point):

| Margin | Target | tt | slow_cold | fast_hot | worst crossing |
|---|---|---|---|---|---|
| A0 with `out` at vref | at least 40 dB | 53.8 | 55.8 | 50.6 | 49.1 (ff_1v62_hot_rlow) |
| Stage-1 tail Vsd | at least 0.3 V | 0.75 | 0.41 | 1.11 | 0.36 (sf_1v62_cold_rhigh) |
| Stage-1 pair Vsd - Vdsat | at least 0.1 V | 0.59 | 0.74 | 0.42 | 0.32 (ff_1v98_hot_rhigh) |
| Stage-2 tail Vsd | at least 0.3 V | 0.71 | 0.40 | 1.04 | 0.36 (sf_1v62_cold_rhigh) |
| Stage-2 mirror side Vsd - Vdsat | at least 0.1 V | 0.42 | 0.53 | 0.29 | 0.19 (fs_1v98_hot_rlow) |
| Stage-2 `out` side Vsd - Vdsat | at least 0.1 V | 0.46 | 0.61 | 0.29 | 0.23 (ff_1v62_hot_rlow) |
| Untrimmed offset, sigma of 30 seeds | at most 1.4 mV | 0.96 | | | |
| Photocurrent at 1% compression (aim) | at least 2 uA | 2.58 | 3.07 | 1.76 | 1.34 (ff_1v62_hot_rlow) |

The linear range is limited by the stage-2 headroom at the hot corners with a fast PMOS. The 1 uA pulse of the whole-circuit bench stays within it at every corner and crossing, and a wider range waits for a change of topology or the ambient-light DAC.

## Offset budget

`design/offset_budget.py` works the specification's offset expression, Vos = dVth + (Vov/2) (dR/R + d(W/L)/(W/L)) with a Pelgrom area term A/sqrt(W L) for each pair, at the operating points of the sized circuit at each corner. The pair runs in moderate inversion, so Id/gm takes the place of Vov/2. The terms are independent and add as a root-sum-square. The Pelgrom coefficients come from a step of their own, `design/pelgrom.py`, which draws pairs of the kit's devices in one ngspice Monte Carlo netlist (tt_mm, fixed seed) and writes `build/pelgrom.json`. The budget stops with an error when that file is missing or garbled. The sizes of the pair, the loads, the stage-2 mirror and the DAC units in the schematics come from the budget, while the stage-2 pair is set by the headroom and only checked. Its figures below come from `make budget` (the budget bench of `make check` runs the same two steps), on the kit's device models and not on our schematics:

| Term (input-referred sigma) | tt | slow_cold | fast_hot | Target |
|---|---|---|---|---|
| Pair dVth | 1.104 mV | 1.104 mV | 1.104 mV | 1.2 mV |
| RL mismatch | 0.143 mV | 0.124 mV | 0.161 mV | 0.3 mV |
| Pair d(W/L) | 0.029 mV | 0.025 mV | 0.033 mV | 0.3 mV |
| Stage 2 through stage 1 | 0.114 mV | 0.090 mV | 0.147 mV | 0.4 mV |
| Total | 1.120 mV | 1.115 mV | 1.126 mV | 1.4 mV |
| Trim step 2 Iu / gm1 | 0.818 mV | 0.713 mV | 0.925 mV | 0.69 to 0.98 mV |

The 30 seeds of trim_range at typical give a sigma of 0.964 mV for the untrimmed offset on the extracted core, a ratio of 0.861 to the budget's total (budget bench 1.1196 mV). It was 1.246 mV before the standby switches added devices and so reordered the mismatch draw, which shows how far a spread from 30 seeds moves on its own. The sign-off run holds that ratio between 1/1.5 and 1.5 as a goal.

## Model

`model/kurtrim_amp.va` (compiled by OpenVAF into `build/model/`) stands in for stage 1, stage 2 and the trim DAC in `model/kt_core_model.spice`, while kt_feedback stays the kit's resistors and capacitors and kt_bias stays transistors. kt_switches stays transistors in the bandwidth run, and the 200 calibrations use `model/kt_switches_model.spice`, a small model of the mode switches and the auto-zeroed slicer, which runs a calibration in a third of the time. The amplifier holds a tanh pair into two load resistors at a and b with the input offset and the input noise (white and flicker), then a second stage with a dominant pole and two pole-zero pairs, behind an output resistance. The switches load `out` differently in amplify and in calibration, so the second stage has one set of gain, poles and zeros for each mode, and `cal` blends their outputs. Its gain falls towards each rail through two walls, with the gain-bandwidth kept, so `out` leaves a rail as fast as the transistors do and never drives x below vss. Each of the 63 DAC units and the half-step unit is an instance of its own, steered into a or b by its bit as the NMOS switch pair does, with its own error. The slicer model trips where `out` crosses vref plus the comparison point that the transistors give after the longest float, plus a kT/C draw of Cs (sqrt(kT/1 pF), 64 uV rms at 27 C) that it holds at every fall of `az`. The search stays the SystemVerilog in d_cosim.

The `model` bench (`model/bench.py`, a signoff command bench) takes every parameter from the transistors at the same corner, through the run's own header and netlist, before it runs the model:

| Parameter | Taken from |
|---|---|
| A0, dominant pole and two pole-zero pairs, for each mode | open loop of the extracted core with kt_bias and kt_switches, loaded as in that mode |
| Output resistance | 1/gm of the stage-2 device that drives `out`, at the operating point of the leaf schematics |
| Load resistors, and the drain level of the unit spread | levels of a and b at the operating point of the extracted core |
| Walls and rest level | open-loop transfer of the extracted core through both rails |
| Input noise | the extracted core as a follower |
| Bit weights, half-step unit, gm1 and the pair's tail | closed-loop output of the extracted core at all 64 codes and with the half-step unit on |
| Spread of the untrimmed offset | 200 copies of the whole core from its leaf schematics, scaled to the spread of 30 seeds of the whole circuit on the extracted core |
| Spread of the unit current | 200 copies of the unit stack |
| Comparison point of the slicer | the slicer deck of the circuit's own sign-off on the extracted core and the transistors of kt_switches |

The open loop is broken at the gate of the inn device, which is driven through 1 F while a 1 GH inductor holds the operating point. In amplify the rest of the inn net keeps S_pd, the 20 pF photodiode and S_fb to the feedback network. In calibration the switches short that net to vref and the slicer sits in auto-zero. The fit matches magnitude and phase from 100 Hz to twice the crossing of the amplify loop, above which a pair of poles near the unity-gain frequency turns the phase faster than the model can follow and neither mode needs it. The model's own output resistance into each mode's load is taken out of the fitted gain first (from a run of the model with its poles moved out of the way), so that the model with its output resistance gives the loaded gain of the transistors. In amplify the feedback network adds a doublet near 40 kHz, and the Miller zero adds a lead near 1 MHz, which is why the model has two pairs.

Each copy of the core for the offset spread has its own kt_bias and bench current, holds the DAC at 100000 and is closed as a follower through its feedback network. The copies run one to an ngspice run, each with its own seed, because the set-up time of the kit's mismatch grows with the square of the devices in a deck. The bench also runs the whole circuit on the extracted core with the 30 seeds that signoff gives trim_range, and the copies are scaled to that spread. The two agreed within 2% on one draw (1.27 against 1.25 mV at typical) and differed by 13% once the standby switches added devices and reordered the draw (1.09 against 0.96 mV), which is about what a spread from 30 seeds can tell apart. The goal on the model's spread then checks that the 200 calibrations are drawn with it.

The bench then compares model and transistors on the open-loop gain in both modes, the closed-loop bandwidth of the whole circuit, the trim transfer and a step through the trip point in calibration, and runs 200 calibrations, each in an ngspice run of its own. Each takes the untrimmed offset of one core copy (about the model's systematic offset, in a fixed order), 64 unit errors and its kT/C draws from a fixed seed. The first three seeds and the worst one run again with the transistors of kt_switches, and again with the small model without its kT/C draws, because a transient of the transistors makes no noise. Two project rows hold the difference at every corner, and a goal holds the spread of the model's untrimmed offset within 0.9 to 1.1 of the 30 seeds of trim_range at typical. Every ngspice run that goes in parallel with others has a folder of its own under the bench's folder. The stop time and the d_cosim lines of every calibration deck are set in one place in the bench, from SETTLE and DECIDE of the search and the width of the wrapper's input vector.

Every figure below is from the model unless it says extracted core, and comes from `signoff sim signoff/kurtrim.toml model` at each corner, the same bench that `make check` runs:

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Worst offset after trim, 200 seeds | 0.45 mV | 0.41 mV | 0.48 mV | at most 1 mV |
| Sigma of the offset after trim | 0.23 mV | 0.21 mV | 0.27 mV | |
| Sigma of the untrimmed offset, model | 0.96 mV | 0.97 mV | 0.96 mV | 0.9 to 1.1 times trim_range at tt (goal) |
| Sigma of the untrimmed offset, 200 core copies before scaling / 30 seeds of the whole circuit | 1.09 / 0.96 mV | 1.10 / 0.97 mV | 1.09 / 0.97 mV | |
| Bandwidth, model against extracted core | 333.6 / 322.4 kHz | 264.0 / 254.9 kHz | 403.3 / 391.3 kHz | |
| Bandwidth error | 3.5% | 3.6% | 3.1% | at most 10% |
| Open-loop gain, largest gap up to the band's top, amplify / calibration | 0.61 / 0.24 deg | 0.89 / 0.22 deg | 0.48 / 0.22 deg | |
| Output resistance | 3.2 kOhm | 2.9 kOhm | 3.6 kOhm | |
| Comparison point of the slicer, extracted core | 0.36 mV | 0.24 mV | 0.66 mV | |
| Trim transfer, largest gap to the extracted core | 0.03 mV | 0.03 mV | 0.03 mV | |
| Step through the trip point, extracted core / model | 25.9 / 25.8 us | 31.7 / 31.4 us | 22.2 / 21.8 us | |
| Seeds that end on another code with the transistors of kt_switches, of 4 | 0 | 0 | 0 | at most 0 (project row) |
| Largest change of their trimmed offset | 0.001 mV | 0.001 mV | 0.001 mV | at most 0.1 mV (project row) |
| Extremes of x in those 4 seeds | -4 mV to 1.03 V | -6 mV to 1.18 V | -6 mV to 0.85 V | |

The bench took 3.3, 3.2 and 3.5 minutes at tt, slow_cold and fast_hot with three workers, against its limit of 20 minutes.

`make stats` runs the same bench at the three corners and draws the histograms of the trimmed offset and of the final codes into `doc/img/model_offset_histogram.png`:

![200 calibrations of the model](doc/img/model_offset_histogram.png)

A decision about half a step past the trip point, right after one 5 mV on the other side, takes 22 to 32 us on the extracted core in calibration, where `fb` floats and the half-step unit is on, while the search samples 70 us after each code change. The worst seed still sits a little above half a step (0.45, 0.41 and 0.48 mV against half steps of 0.41, 0.36 and 0.47 mV). The model draws each unit's own error, the slicer's comparison point and a kT/C term, and any of them can move a seed that sits near a transition (design review, findings 28 and 30).

## Layout

kt_core is drawn by `layout/kt_core.tcl`, a Magic script that places the kit's own device generators and draws every wire itself (`make layout`, into `build/layout/`). It is 159,821 um2 (about 724 by 221 um). The stage-1 pair is a common centroid of two pieces a side with dummies, RL a and b are interdigitated with end dummies, the stage-2 pair is a two-row common centroid whose dummies tie its n-well to vdd, and the lvt mirror is A B B A with end dummies. The 64 DAC unit stacks sit in an array inside a ring of dummy units, with bits 1 to 5 centred on the array. Cc and Cf are arrays of MIM units and Rf is six segments with end dummies. The steering gates of the DAC are NOR gates of the inverted bit and `on`, so both switches of every bit and of the half-step unit open in standby. The routing of a and b is not symmetric (about 0.4 and 0.46 pF), which does not move the static offset.

![kt_core layout](doc/img/kt_core_layout.png)

The demo run (`make demo`, extracted core at typical) calibrates and then amplifies a 1 uA pulse:

![whole circuit at typical](doc/img/system_tt.png)

What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Planted faults

Each sign-off run applies its planted faults to a copy of the project, as patches in `tests/faults/`, and expects the named row or check to fail:

| Fault | Slip | Configuration | Must fail |
|---|---|---|---|
| miller_to_a | the Miller network of stage 2 returned to a instead of b, in the drawn core | kurtrim | phase_margin |
| half_unit_to_bit0 | the half-step unit's stack wired to bit 0's drain, in the DAC schematic and the drawn array | kurtrim | offset_after_trim_seeds (the model takes the transfer from the extracted core) |
| bit_kept_when_high | the search keeps a trial bit when the synchronised `cmp` is high | kurtrim | logic_bench |
| dac_steering_to_a | every b-side steering switch of the DAC drawn onto a | kt_core | LVS |
| dac_bias_off | the gate of the DAC reference sink in kt_bias tied to vss, so the trim DAC carries almost nothing | kurtrim | offset_after_trim (4 mV planted stays untrimmed) |
| hold_wrong_phase | the PMOS of the vbdac hold switch driven by the phase of its NMOS, so the held bias is tied to the idle reference in standby | kurtrim | standby_offset |

## Using it

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with `vlnggen`, OpenVAF, xschem, Verilator, Icarus Verilog, Magic, Netgen, KLayout, Python 3 with pip, and the SKY130 kit under `$PDK_ROOT`. `signoff` judges what the project builds. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

These commands do all the set-up and the work:

```
make demo       # builds the netlists, the layout and the logic library, runs the whole circuit at typical, writes build/demo/system_tt.png
make check      # the same build, the Python tests, then signoff run on signoff/kurtrim.toml, signoff/kt_core.toml and signoff/crossings.toml
make crossings  # the crossings run alone, and the table of doc/crossings.rst
make picture    # the layout picture doc/img/kt_core_layout.png
make flow       # kurtrim_sar through the stock ORFS flow on sky130hd into build/flow, with its slack and violations
make stats      # the model's 200 calibrations at the three corners, and doc/img/model_offset_histogram.png
make datasheet  # the tables and curves of doc/datasheet.rst from the runs of make check, which are made first if missing
```

They install the Python packages of `requirements.txt` first. CI runs `.ci/run`, which installs what the project uses, calls `make check` and prints `signoff/pending`. `make check` runs the three sign-off configurations side by side. A whole `.ci/run` on a clean clone took 58 minutes on 8 cores here, about 6.3 CPU hours, over the 30 minutes that CI aims at. The kurtrim run spends 40 minutes on its rows, most of them waiting on the model bench (200 core copies, 30 extracted seeds of the whole circuit and 200 calibrations at each corner) and the 40 ms standby, and 17 minutes on its faults.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: kt_bias, kt_stage1, kt_stage2, kt_trimdac (typed out by `design/gen_trimdac.py`), kt_feedback, kt_switches |
| `spice/` | kt_core and kurtrim, the SPICE levels above the leaves |
| `layout/` | the Magic script that draws kt_core, and the script of its picture |
| `rtl/` | kurtrim_sar, the trim search |
| `flow/` | the ORFS configuration and SDC of kurtrim_sar, and the script that runs the flow for its sign-off bench |
| `benches/` | ngspice decks, the d_cosim wrapper of the logic in `benches/cosim/`, and the Icarus logic bench in `benches/logic/` |
| `model/` | the Verilog-A model of the amplifier and DAC units, the core and top that hold it, and the model bench |
| `measure/` | post scripts that turn raw files into figures (read with spicelib), and the crossing table |
| `design/` | offset budget, its Pelgrom extraction and the DAC schematic generator |
| `signoff/` | sign-off configurations (kurtrim, kt_core, crossings), the locked limits and the pending list |
| `tests/` | Python tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet (its tables and curves written by `make datasheet`), design review, design failures, crossings, plots |
