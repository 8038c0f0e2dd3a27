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
 ibias --> kt_bias --> vbp (tails), vbdac (DAC units, filtered); en low parks every mirror gate at its rail
 clk, en, cmp --> kurtrim_sar --> t[5:0], cal, az, done
```

## Operation

| Mode | en | cal | az | S_pd, S_fb | S_park, S_short | S_plate | S_slice | S_az | S_x | Behaviour |
|---|---|---|---|---|---|---|---|---|---|---|
| off | 0 | 0 | 0 | on | off | on | off | off | on | mirrors off, logic in reset, code 100000 |
| auto-zero | 1 | 1 | 1 | off | on | on | off | on | off | open loop, inputs shorted; Cs stores vref against the slicer's own trip point |
| compare | 1 | 1 | 0 | off | on | off | on | off | off | the slicer compares `out` with vref, and the search decides |
| amplify | 1 | 0 | 0 | on | off | on | off | off | on | transimpedance amplifier; the slicer draws no current |

After `en` rises the logic waits 16 clocks of the 100 kHz bench clock, then gives each bit 6 clocks, MSB first. `az` is high for the first 14 clocks and again for the first two clocks of every bit window, so the slicer's input floats for 40 us before each decision, and only NMOS switches touch it. The clock must run without gaps during calibration, because the slicer's input drifts on Cs while it floats. A bit is kept while `cmp` stays low, that is while `out` is still below vref. A 1 on a bit steers its current into RL a (the drain of the inn device), which raises `out`. The code is offset binary: 100000 is the untrimmed code, and the trim reported below is the code minus 32. Because the search rounds down, the half-step unit is steered into side b during calibration, so the search ends within half a step of zero. `cal` falls 535 us after `en`, and `done` follows two clocks later.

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
| en | in | enable, and active-low reset of the logic |
| t0 to t5 | in | trim code from kurtrim_sar |
| cal | in | calibration mode from kurtrim_sar |
| az | in | auto-zero of the slicer from kurtrim_sar, high only with `cal` |
| cmp | out | slicer output to kurtrim_sar, high when `out` is above vref |

## Results

Every figure below comes from the schematic (the xschem leaf cells with their estimated wire loads, and the SPICE levels above them) in the run `signoff run signoff/kurtrim.toml` of `make check`, whose table is written to `build/signoff/kurtrim/spec/table.md`. No layout has been drawn yet, so no figure comes from an extracted layout, and the model rows are not built. Rows with samples give the worst of the fixed-seed mismatch runs.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Transimpedance at 1 kHz | 150 to 250 kOhm | 199.8 | 221.0 | 177.0 |
| -3 dB bandwidth | at least 150 kHz | 322 | 252 | 396 |
| Input noise, 100 Hz to 100 kHz | at most 250 pA rms | 99.6 | 87.1 | 117.6 |
| Input noise at typical (stretch) | at most 130 pA rms | 99.6 | | |
| Phase margin | at least 50 deg | 80.4 | 96.3 | 64.7 |
| Trim range up, 30 seeds | at least 20 mV | 26.4 | 24.2 | 28.7 |
| Trim range down, 30 seeds | at least 20 mV | 27.1 | 24.9 | 29.5 |
| Calibration time, 3 seeds | at most 1000 us | 555 | 555 | 555 |
| Output offset after trim, 3 seeds | at most 1 mV | 0.28 | 0.38 | 0.38 |
| Pulse transimpedance after calibration | 150 to 250 kOhm | 200.2 | 221.5 | 176.2 |
| Supply current after calibration | at most 250 uA | 111.1 | | |
| Offset at -20 and 85 C after a trim at 27 C, 30 seeds (stretch) | at most 1.5 mV | 0.56 | | |

The drift row is stated at typical only. Its bench also runs at the other two corners, outside CI (`signoff sim signoff/kurtrim.toml drift --corner NAME --samples 0`, schematic, no mismatch): 0.16 mV at slow_cold and 1.28 mV at fast_hot, where the offset at 85 C is the larger.

The design margins are printed by the same run but gate nothing:

| Margin | Target | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| A0 with `out` at the trip point | at least 56 dB | 56.9 | 59.2 | 49.2 |
| Slicer trip point | 0.4 to 0.6 V | 0.509 | 0.517 | 0.492 |
| Stage-1 tail Vsd | at least 0.2 V | 0.96 | 0.60 | 1.34 |
| Stage-2 tail Vsd | at least 0.2 V | 0.71 | 0.34 | 1.10 |
| Untrimmed offset, sigma of 30 seeds | at most 1.4 mV | 1.13 | | |

## Offset budget

`design/offset_budget.py` works the specification's offset expression with Pelgrom coefficients that it extracts from the kit's own mismatch models (one ngspice netlist of device pairs, fixed seed), and the operating points of the sized circuit at each corner. The sizes of the pair, the loads, the stage-2 mirror and the DAC units in the schematics come from it, while the stage-2 pair is set by the open-loop gain and only checked. Its figures below come from the run `python3 design/offset_budget.py` (also the budget bench of `make check`), on the kit's device models and not on our schematics:

| Term (input-referred sigma) | tt | slow_cold | fast_hot | Target |
|---|---|---|---|---|
| Pair dVth | 1.106 mV | 1.106 mV | 1.106 mV | 1.2 mV |
| RL mismatch | 0.175 mV | 0.162 mV | 0.191 mV | 0.3 mV |
| Pair d(W/L) | 0.080 mV | 0.074 mV | 0.088 mV | 0.3 mV |
| Stage 2 through stage 1 | 0.067 mV | 0.055 mV | 0.084 mV | 0.4 mV |
| Total | 1.125 mV | 1.122 mV | 1.129 mV | 1.4 mV |
| Trim step 2 Iu / gm1 | 0.864 mV | 0.801 mV | 0.946 mV | 0.69 to 0.98 mV |

The 30 seeds of trim_range at typical give a sigma of 1.132 mV for the untrimmed offset on the schematic, a ratio of 1.006 to the budget's total. The sign-off run holds that ratio between 1/1.5 and 1.5 as a goal.

The demo run (`make demo`, schematic at typical) calibrates and then amplifies a 1 uA pulse:

![whole circuit at typical](doc/img/system_tt.png)

What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Using it

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with `vlnggen`, xschem, Verilator, Icarus Verilog, Python 3 with pip, and the SKY130 kit under `$PDK_ROOT`. `signoff` judges what the project builds. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

Two commands do all the set-up and the work:

```
make demo     # builds the netlists and the logic library, runs the whole circuit at typical, writes build/demo/system_tt.png
make check    # the same build, then the Python tests, then signoff run signoff/kurtrim.toml
```

Both install the Python packages of `requirements.txt` first. CI runs `.ci/run`, which installs what the project uses, calls `make check` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: kt_bias, kt_stage1, kt_stage2, kt_trimdac (typed out by `design/gen_trimdac.py`), kt_feedback, kt_switches |
| `spice/` | kt_core and kurtrim, the SPICE levels above the leaves |
| `rtl/` | kurtrim_sar, the trim search |
| `benches/` | ngspice decks, and the d_cosim wrapper of the logic in `benches/cosim/` |
| `measure/` | post scripts that turn raw files into figures |
| `design/` | offset budget and the DAC schematic generator |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | Python tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design failures, plots |
