Read path with mismatch
=======================

The read bench is run with fixed-seed mismatch samples at the corner of the
smallest bitline differential, and the sense-amplifier offset sigma is taken
at the same corner. The least differential must stay well above the offset,
because the latch resolves from a frozen differential.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least dv_sae (mV)
     - Longest t_access (ns)
     - Offset sigma (mV)
     - Least dv_sae / sigma
   * - sf_cold
     - 52.9
     - 1.71
     - 6.31
     - 8.38

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Where
     - Figures or failure
   * - read
     - sf_cold
     - t_access_ns 1.637, dv_sae_mv 178.8
   * - read
     - sf_cold mismatch
     - t_access_ns 1.623 to 1.71, dv_sae_mv 52.9 to 186.8
   * - sa_offset
     - sf_cold mismatch
     - offset_mv -13.96 to 8.301

The rows that signoff judged:

.. list-table::
   :header-rows: 1

   * - Row
     - Status
     - Figure
   * - access_time
     - met on the schematic
     - 1.637 ns (at most 6) at sf_cold
   * - bl_differential
     - met on the schematic
     - 178.8 mV (at least 90) at sf_cold
   * - bl_differential_all
     - met on the schematic
     - 178.8 mV (at least 90) at sf_cold
   * - sa_offset_sigma
     - met on the schematic
     - 6.311558 mV (at most 12) at sf_cold, sigma of 40 samples

Run
---

Made at commit f48c392 by ``make read-mismatch``, which ran:

* ``signoff sim signoff/bigkeep16.toml read --corner sf_cold --samples 20 --out build/signoff/records.read``
* ``signoff sim signoff/bigkeep16.toml sa_offset --corner sf_cold --samples 40 --out build/signoff/records.offset``

Every figure is from the schematic (the configured netlists).
