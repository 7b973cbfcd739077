Read path with mismatch
=======================

The read bench is run with fixed-seed mismatch samples at the corner of the
smallest bitline differential, and the sense-amplifier offset sigma is taken
at the same corner. The least differential must stay well above the offset,
because the latch resolves from a frozen differential. The column means are
the mean differential over the drawn columns of each read, least and greatest
over the reads and samples. The read-current 3-sigma cell of column 0,
without mismatch, should lie under the least sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least dv_sae (mV)
     - Column means (mV)
     - Weak cell, no mismatch (mV)
     - Longest t_access (ns)
     - Offset sigma (mV)
     - Least dv_sae / sigma
   * - sf_cold
     - 401.3
     - 434.2 to 470.6
     - 432.4
     - 1.931
     - 6.3
     - 63.7

The weak cell's 432.4 mV does not bound the least sample's 401.3 mV.

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Where
     - Figures or failure
   * - read
     - sf_cold
     - t_access_ns 1.855, dv_sae_mv 451.7, dv_mean_low_mv 457.1, dv_mean_high_mv 460.1, dv_weak_mv 432.4, wordline_peak_v 1.56, wordline_peak_pct 97.6
   * - read
     - sf_cold mismatch
     - t_access_ns 1.854 to 1.931, dv_sae_mv 401.3 to 444.9, dv_mean_low_mv 434.2 to 469.2, dv_mean_high_mv 439.8 to 470.6, dv_weak_mv 404.7 to 474.6, wordline_peak_v 1.558 to 1.562, wordline_peak_pct 97.42 to 97.68
   * - sa_offset
     - sf_cold mismatch
     - offset_mv -13.67 to 8.203

The rows that signoff judged:

.. list-table::
   :header-rows: 1

   * - Row
     - Status
     - Figure
   * - access_time
     - met on the schematic
     - 1.855 ns (at most 6) at sf_cold
   * - bl_differential
     - met on the schematic
     - 451.7 mV (at least 90) at sf_cold
   * - bl_differential_all
     - met on the schematic
     - 451.7 mV (at least 90) at sf_cold
   * - read_weak_cell
     - met on the schematic
     - 432.4 mV (at least 90) at sf_cold
   * - wordline_full
     - met on the schematic
     - 97.6 % (at least 95) at sf_cold
   * - sa_offset_sigma
     - met on the schematic
     - 6.302291 mV (at most 12) at sf_cold, sigma of 40 samples

Run
---

Made at commit 95b4835 by ``make read-mismatch``, which ran:

* ``signoff sim signoff/bigkeep16.toml read --corner sf_cold --samples 20 --out build/signoff/records.read``
* ``signoff sim signoff/bigkeep16.toml sa_offset --corner sf_cold --samples 40 --out build/signoff/records.offset``

Every figure is from the schematic (the configured netlists).
