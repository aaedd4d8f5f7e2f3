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

RESULTS_PLACEHOLDER

.. include:: crossings_table.rst
