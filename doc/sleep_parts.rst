Sleep current by part
=====================

Each run starts asleep at the DC solution of the sleeping macro, with every
row holding its checkerboard word, and keeps the clock stopped for 2 us. The
currents are the means over the last microsecond. The macro is the rails
variant of the top, in which each block's VDD and each power device's rail
pass through a 0 V source, so the circuit is the product's.

The pin current splits into the array (the cells and the column wells on
VDD), the headers, and the always-on logic (the power block less its
headers, with the gate leakage of the timing and decoder blocks). The array's
current reaches VSS through VVSS, the footer and the clamp, and through the
bitlines, the precharge devices, VDDP and its discharge device.

.. list-table::
   :header-rows: 1

   * - Corner
     - VVSS (mV)
     - Pin (nA)
     - Array (nA)
     - Headers (nA)
     - Always-on logic (nA)
     - Footer (nA)
     - Clamp (nA)
     - VDDP discharge (nA)
   * - ff_hot
     - 139
     - 8.12
     - 6.82
     - 1.05
     - 0.25
     - 0.0109
     - 4.65
     - 1.68
   * - tt
     - 161
     - 1.54
     - 1.48
     - 0.000287
     - 0.0676
     - 0.000322
     - 0.387
     - 0.0317
   * - ss_cold
     - 256
     - 1.24
     - 1.19
     - -7.98e-08
     - 0.0484
     - 6.91e-07
     - 0.0974
     - 0.0169
   * - sf_cold
     - 211
     - 1.26
     - 1.21
     - 0
     - 0.0498
     - 1.86e-06
     - 0.159
     - 0.0185
   * - fs_hot
     - 145
     - 3.7
     - 2.78
     - 0.782
     - 0.13
     - 0.00723
     - 1.31
     - 0.863

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Where
     - Figures or failure
   * - sleep_parts
     - ff_hot
     - settle_vvss_mv_per_ms 0.004661, settle_vddp_mv_per_ms 2.092e-07, i_sleep_stopped_ua 0.008123, i_array_na 6.823, i_header_na 1.05, i_always_on_na 0.25, i_footer_na 0.01088, i_clamp_na 4.647, i_discharge_na 1.676, vvss_sleep_mv 138.8
   * - sleep_parts
     - tt
     - settle_vvss_mv_per_ms 0.02078, settle_vddp_mv_per_ms 6.103e-07, i_sleep_stopped_ua 0.001545, i_array_na 1.477, i_header_na 0.0002867, i_always_on_na 0.06757, i_footer_na 0.0003222, i_clamp_na 0.3871, i_discharge_na 0.03171, vvss_sleep_mv 160.9
   * - sleep_parts
     - ss_cold
     - settle_vvss_mv_per_ms 0.03294, settle_vddp_mv_per_ms 3.231e-07, i_sleep_stopped_ua 0.001239, i_array_na 1.191, i_header_na -7.977e-08, i_always_on_na 0.04837, i_footer_na 6.913e-07, i_clamp_na 0.09737, i_discharge_na 0.01694, vvss_sleep_mv 256.4
   * - sleep_parts
     - sf_cold
     - settle_vvss_mv_per_ms 0.05325, settle_vddp_mv_per_ms 7.867e-08, i_sleep_stopped_ua 0.001256, i_array_na 1.206, i_header_na 0, i_always_on_na 0.04979, i_footer_na 1.858e-06, i_clamp_na 0.1593, i_discharge_na 0.01851, vvss_sleep_mv 211.1
   * - sleep_parts
     - fs_hot
     - settle_vvss_mv_per_ms 0.006801, settle_vddp_mv_per_ms 2.448e-06, i_sleep_stopped_ua 0.003696, i_array_na 2.784, i_header_na 0.7825, i_always_on_na 0.1295, i_footer_na 0.007226, i_clamp_na 1.311, i_discharge_na 0.8626, vvss_sleep_mv 145.3

Run
---

Made at commit 4a2ac00 by ``make sleep-parts``, which ran:

* ``signoff sim corners/records.toml sleep_parts --corner ff_hot,tt,ss_cold,sf_cold,fs_hot --out build/signoff/records.sleep_parts``

Every figure is from the schematic (the configured netlists).
