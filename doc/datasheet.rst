kurtrim datasheet
=================

kurtrim is the photodiode front end of the PPG channel of a wearable chip, on
SKY130 at 1.8 V. It is a transimpedance amplifier that holds the photodiode at
a 0.5 V reference and turns the photocurrent into a voltage at ``out``, with
200 kOhm in the feedback path, so ``out`` rises by 200 mV for every
microampere. When ``en`` rises, the amplifier trims its own offset before the
LED driver starts. The op-amp is made into its own comparator, an auto-zeroed
slicer compares its output with vref, and a successive-approximation search
sets a 6-bit current DAC. Then the loop closes and ``done`` rises.

Blocks
------

The core, kt_core, is a two-stage Miller op-amp. Stage 1 is an lvt PMOS pair
whose drains (a and b) are loaded by two res_high_po resistors, and stage 2 is
an lvt PMOS pair on an lvt NMOS mirror, compensated by Cc with a series
resistor. The feedback network is a 200 kOhm res_high_po resistor in parallel
with a 3 pF MIM capacitor. The trim DAC has 63 unit current sources, each
steered into a or b by its bit, and a half-step unit that is steered into b
during calibration and dumped to vss afterwards. kt_bias makes the tail bias
and the filtered DAC bias from the 10 uA bench current. While ``on`` is low
it parks the tail mirror at its rail, holds the DAC bias on its filter
capacitor, and sinks the bench current to vss, so the 10 uA keeps flowing.
kt_switches holds the mode switches and
the slicer, an inverter whose input is coupled through a 1 pF capacitor and
which is followed by a replica of itself. The search, kurtrim_sar, is a
SystemVerilog block that is placed and routed with the sky130hd standard cells.

Pins
----

.. list-table:: kurtrim
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - supply and ground
   * - ibias
     - in
     - bench current into the NMOS reference diode of kt_bias
   * - vref
     - in
     - reference, the DC level of ``pd`` and ``out``
   * - pd
     - in
     - photodiode
   * - out
     - out
     - transimpedance output
   * - on
     - in
     - from kurtrim_sar, low before the first enable and in standby
   * - t0 to t5
     - in
     - trim code from kurtrim_sar
   * - cal
     - in
     - calibration mode from kurtrim_sar
   * - az
     - in
     - auto-zero of the slicer from kurtrim_sar, high only with ``cal``
   * - cmp
     - out
     - slicer output to kurtrim_sar, high when ``out`` is above vref

.. list-table:: kurtrim_sar
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - search clock
   * - rst_n
     - in
     - active-low reset, driven by ``en``
   * - sleep
     - in
     - standby while ``done`` is high, taken through two flip-flops
   * - cmp
     - in
     - slicer decision, taken through two flip-flops
   * - t[5:0]
     - out
     - trim code, 100000 while in reset
   * - cal, az
     - out
     - calibration mode and slicer auto-zero
   * - on
     - out
     - high while ``en`` is high, except in standby
   * - done
     - out
     - high once the code is frozen and the loop is closed

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Bench current into ibias
     -
     - 10
     -
     - uA
   * - Reference vref
     -
     - 0.5
     -
     - V
   * - Photodiode capacitance at pd
     -
     - 20
     -
     - pF
   * - Load capacitance at out
     -
     - 10
     -
     - pF
   * - Clock of kurtrim_sar
     -
     - 100
     -
     - kHz

The reference of the benches is a 500 Ohm source with a 20 pF bypass, and a
vref that is shared with other blocks needs a bypass of its own, because
``cal`` switches the input side on one edge with no break-before-make. At the
end of calibration ``fb`` still sits near the last calibration level of
``out`` and meets vref for the length of that edge.

Calibration
-----------

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 8 62

   * - Mode
     - en
     - cal
     - az
     - Behaviour
   * - off
     - 0
     - 0
     - 0
     - bias mirrors off, logic in reset, code 100000
   * - auto-zero
     - 1
     - 1
     - 1
     - loop open and inputs shorted to vref, the slicer's capacitor stores vref
       against the inverter's own trip point
   * - compare
     - 1
     - 1
     - 0
     - the slicer compares ``out`` with vref, and the search decides a bit
   * - amplify
     - 1
     - 0
     - 0
     - transimpedance amplifier, the slicer draws no current
   * - standby
     - 1
     - 0
     - 0
     - ``on`` low: mirrors off, DAC bias held and DAC units cut, code kept,
       ``pd`` parked at vref, ``done`` low

When ``en`` rises, kurtrim_sar leaves reset at the second clock edge and
asserts ``cal`` and ``on``. The amplifier then settles for 16 clocks, and each
bit gets 9 clocks after that, MSB first. ``az`` is high in every window except
its last four clocks, so the slicer's input floats for 40 us before each
decision, and the sample comes 70 us after the code change, at least 1.8 times
the slowest crossing of vref from a rail on the extracted core. A bit is kept while ``cmp`` stays low, that is while
``out`` is still below vref. A 1 on a bit steers its current into side a (the
drain of the inn device), which raises ``out``. The code is offset binary, with
100000 as the untrimmed code. Because the search rounds down, the half-step
unit in b moves the result to within half a step of zero. After bit 0 ``cal``
falls 715 us after ``en``, the loop closes with the code frozen, and
``done`` rises two clocks later.

The clock must run without gaps during calibration. Between the auto-zero
phases the slicer's input floats on its capacitor, and it drifts for as long
as the clock stands still. Dropping ``en`` at any point resets the search.

While ``done`` is high, ``sleep`` puts the receiver into standby with its code
kept, and when ``sleep`` falls ``on`` rises and ``done`` follows two clocks
(20 us) later, with ``out`` already within 1 mV of its settled level. A
``sleep`` raised during a search takes effect at its end. The LED windows of a
PPG frame can then each be preceded by their own wake.

Electrical characteristics
--------------------------

The tables below are written by ``measure/datasheet.py`` from the values of
the sign-off runs (``build/signoff/kurtrim/spec/values.csv`` and
``build/signoff/crossings/spec/values.csv``), and ``make datasheet`` writes
them again after every ``make check``. The corners are the specification's
three, and the crossings are the seven of ``signoff/crossings.toml``, where a
process skew or a resistor corner meets the other end of supply or
temperature (see the document Crossings). The first table lists all ten.

The columns of the other tables are read as follows:

- Typ is the value at tt. Where the row is run at tt with several seeds or
  settings, it is their mean, and it is blank when the row is not run at tt.
- Min and Max take in every corner, crossing, seed and setting named under
  Run at. They are blank when the row has a single value.
- Limit is the specification's, in the row's unit. A stretch row gates
  nothing.
- Source says what was simulated and names the run that made the value.

The amplifier rows are measured in amplify mode with the trim at 100000, the
photodiode and load of the operating conditions and no photocurrent, except
where the row names codes, a pulse or calibration. The system bench runs the
whole circuit, with kurtrim_sar in Verilator through d_cosim, from the rise of
``en`` through calibration to a 1 uA photocurrent pulse.

In the Source column, "extracted layout" means kt_core as extracted by Magic
(capacitance only), with kt_bias and kt_switches from their schematics with
estimated wire loads. The generator reads this from the ``cells.spice`` of
each bench run. signoff's own table labels the same rows "on the schematic",
because two of the three blocks are still schematics.

The model rows come from the Verilog-A model of the amplifier and DAC units.
Its parameters are measured on the extracted core at each corner, and it then
runs 200 calibrations, each with its own draw of the input offset and the unit
currents. The calibrations run with a small model of the switches and slicer,
and four of them (the first three seeds and the worst) run again with the
transistors of kt_switches. The bandwidth row compares the closed-loop bandwidth of the whole
circuit on the model with that on the transistors. The logic rows come from two
Icarus testbenches of kurtrim_sar. The first drives the search from a
comparator model through every code, with ``en`` dropped and the clock stopped
in each phase of the search, and the second counts unknown output bits after
reset. The flow rows come from kurtrim_sar placed and routed by the stock ORFS
flow on sky130hd, timed at its slow and fast corners.

.. include:: datasheet_tables.rst

Curves
------

The curves are drawn by ``make datasheet`` from the raw files and result files
of the same run, ``signoff run signoff/kurtrim.toml``. The title of each names
the source and the bench.

.. figure:: img/transimpedance.png
   :alt: transimpedance against frequency at the three corners

   Transimpedance against frequency (tia_ac), trim at 100000.

.. figure:: img/input_noise_tt.png
   :alt: input current noise density at tt for three codes

   Input current noise density at tt for the untrimmed code and both end
   codes (tia_noise). The shaded band is the one that the noise rows
   integrate.

.. figure:: img/step_tt.png
   :alt: output during the photocurrent pulse at tt

   Response of ``out`` to the photocurrent pulse after calibration at tt
   (system).

.. figure:: img/calibration_tt.png
   :alt: calibration transient at tt

   The whole circuit at tt (system): ``out``, ``cal`` and ``done``, and the
   trim code during the search.

.. figure:: img/trim_transfer.png
   :alt: output offset against trim code at the three corners

   Output offset against trim code on the extracted core with nominal
   devices, from the block run of the model bench. The dotted line is the
   untrimmed code.

.. figure:: img/model_offset_histogram.png
   :alt: histograms of the offset after trim and of the final code

   Offset after trim and final code of the model's 200 calibrations at each
   corner (model bench). The dotted lines are the limit of the model's offset
   row.

.. figure:: img/linear_range.png
   :alt: output against photocurrent at the three corners

   ``out`` against a DC photocurrent (linear_range). The dots mark the
   photocurrent at 1% compression of the transimpedance, the value of the
   linear range row.

Layout
------

kt_core is drawn by ``layout/kt_core.tcl``, a Magic script that places the
kit's device generators and draws every wire. The stage-1 pair is a common
centroid with dummies, the load resistors are interdigitated, and the 64 DAC
units sit in an array inside a ring of dummy units. kt_core is signed off as a
drawn block by ``signoff run signoff/kt_core.toml`` (DRC in the kit's KLayout
deck and in Magic, and LVS). ``make picture`` draws the picture below.

.. figure:: img/kt_core_layout.png
   :alt: layout of kt_core

   kt_core as drawn (``make picture``).
