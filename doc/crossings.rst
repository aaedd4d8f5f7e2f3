Crossings
=========

The locked corners pair slow transistors with high passives and a low supply (ss_hot, ss_cold) and fast
transistors with low passives and a high supply (ff_cold). The specification's ranges also allow the
crossings below, which we run outside CI with ``make crossings``. Each block's shortest bench runs once at
each crossing, on the extracted capacitor array and schematic transistors.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors
   * - ss_cold
     - ss
     - 1.7
     - -40
     - high, high
   * - ff_hot_low
     - ff
     - 1.7
     - 85
     - low, low
   * - ss_low_passives
     - ss
     - 1.7
     - 85
     - low, low
   * - ff_high_passives
     - ff
     - 1.9
     - -40
     - high, high
   * - sf_cold, sf_hot
     - sf
     - 1.7
     - -40, 85
     - kit default
   * - fs_cold, fs_hot
     - fs
     - 1.7
     - -40, 85
     - kit default

The skewed corners bear on the switches and the clock generator, so only ``switch_ron`` and ``clkgen`` are
judged there. The amplifier benches (``stability``, ``settling``) are judged at the other four crossings,
and ``startup`` at three, because the whole filter already starts at ss_cold in every sign-off run. The
targets are those of the sign-off configuration. The clock generator's are the plan's non-overlap of 2 to
5 ns, an early lead of 1 to 2 ns and a phase window of at least 54 ns.

The figures below come from ``make crossings`` on 673ee0a, with schematic transistors on the extracted
array. Every block works at every crossing. The switches, the amplifier margins, the start-up and the clock
generator's early leads and windows meet their targets everywhere. Two targets are missed:

- The step residual at 54 ns misses 0.05 % at all four amplifier crossings for OTAs 1 and 2 (0.14 to
  0.42 %) and at ss_cold for OTA 3 (0.11 %), as it does at the locked corners. These rows stand in the
  pending list after three recorded attempts.
- The clock generator's non-overlap reads 1.60 and 1.62 ns at ff_high_passives, against 2 ns. Three
  redesigns of the gap delay are recorded in the design failures, and each moved the early lead under 1 ns
  at the same crossing. The case stands in the pending list.

Over the start-up crossings, with the sequencer in the deck, the output common modes settle within 4.5 mV of
vcm and the filter settles in 7.83 to 8.20 us.

.. include:: crossings_table.rst
