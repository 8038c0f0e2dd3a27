Crossings
=========

The three locked corners (tt, slow_cold, fast_hot) move process, supply,
temperature and the passives together. The circuit is also run at seven
crossings of the specification's ranges, where a process skew or a resistor
corner meets the other end of supply or temperature. Every bench that a
crossing bears on runs there: tia_ac, tia_noise, tia_loop, margins, slicer,
trim_range, system (three seeds), trim_ends and linear_range.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_1v62_hot_rlow
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_1v98_cold_rhigh
     - ss
     - 1.98 V
     - -20 C
     - high
   * - ss_1v62_cold_rlow
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ff_1v98_hot_rhigh
     - ff
     - 1.98 V
     - 85 C
     - high
   * - sf_1v62_cold_rhigh
     - sf
     - 1.62 V
     - -20 C
     - high
   * - fs_1v98_hot_rlow
     - fs
     - 1.98 V
     - 85 C
     - low
   * - tt_1v62_hot_rhigh
     - tt
     - 1.62 V
     - 85 C
     - high

The crossings are a configuration of their own, ``signoff/crossings.toml``,
which CI runs with the others. It holds the specification's rows that the
benches measure, the slicer rows and the design margins (stretch rows), so a
case that was mended here fails CI if it comes back. ``make crossings`` runs
it and writes the table below.

What was mended
---------------

The first cut met every row at the locked corners but not here (figures from
that cut on the schematic, in the design review's runs and a run of this
configuration made before the fixes):

- At fs_1v98_hot_rlow the stage-2 device on the mirror side was in triode,
  A0 fell to 39 dB, and with the fixed slicer trip at 0.542 V the trimmed
  offset reached 1.002 mV on one of three seeds. The margins bench found no
  point with ``out`` at its trip point there, since its sweep was too narrow.
- At ff_1v98_hot_rhigh the stage-1 pair was in triode.
- The linear range was 0.67 uA at fs_1v98_hot_rlow.

The re-centred op-amp and the auto-zeroed slicer mend the first two (see the
design review, findings 12, 13, 21 and 22). Every row of the configuration
is now met at every crossing. The stretch row linear_range, the aim of 1%
compression at 2 uA, is still missed at the three hot crossings with a fast
PMOS (1.34 to 1.84 uA) and stands in ``signoff/pending``.

Results
-------

Each cell gives one value, or the range over seeds or over the two planted
offsets of trim_ends. kt_core is simulated from its Magic extraction and
kt_bias and kt_switches from their schematics, although the tool labels the
rows "schematic". The margins bench runs on the leaf schematics, because it
reads each device's own operating point and the extraction renames the
devices.

.. include:: crossings_table.rst
