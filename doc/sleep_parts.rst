Sleep current by part
=====================

Each run starts asleep at the DC solution of the sleeping macro, with every
row holding its checkerboard word, and keeps the clock stopped for 2 us. The
currents are the means over the last microsecond. The macro is the rails
variant of the top, in which each block's VDD and each power device's rail
pass through a 0 V source, so the circuit is the product's. The deck sets
ngspice's gmin to 1e-15 S across each junction, as the sleep bench does.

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
     - 136
     - 6.64
     - 5.4
     - 1.05
     - 0.195
     - 0.0108
     - 4.38
     - 1.66
   * - tt
     - 132
     - 0.188
     - 0.17
     - 0.000286
     - 0.0172
     - 0.000295
     - 0.166
     - 0.0157
   * - ss_cold
     - 212
     - 0.022
     - 0.0189
     - 1.42e-07
     - 0.00306
     - 6.18e-07
     - 0.0186
     - 0.00238
   * - sf_cold
     - 162
     - 0.0326
     - 0.0281
     - 2.77e-07
     - 0.00447
     - 1.59e-06
     - 0.0252
     - 0.00394
   * - fs_hot
     - 138
     - 2.46
     - 1.59
     - 0.782
     - 0.0842
     - 0.00708
     - 1.09
     - 0.848

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Where
     - Figures or failure
   * - sleep_parts
     - ff_hot
     - settle_vvss_mv_per_ms 0.001623, settle_vddp_mv_per_ms 3.639e-07, i_sleep_stopped_ua 0.006642, i_array_na 5.397, i_header_na 1.05, i_always_on_na 0.1946, i_footer_na 0.01078, i_clamp_na 4.378, i_discharge_na 1.659, vvss_sleep_mv 136.4
   * - sleep_parts
     - tt
     - settle_vvss_mv_per_ms 0.01021, settle_vddp_mv_per_ms 1.591e-08, i_sleep_stopped_ua 0.0001875, i_array_na 0.17, i_header_na 0.0002864, i_always_on_na 0.01723, i_footer_na 0.0002954, i_clamp_na 0.1656, i_discharge_na 0.01566, vvss_sleep_mv 132.1
   * - sleep_parts
     - ss_cold
     - settle_vvss_mv_per_ms 0.0213, settle_vddp_mv_per_ms 1.187e-07, i_sleep_stopped_ua 2.199e-05, i_array_na 0.01893, i_header_na 1.423e-07, i_always_on_na 0.003057, i_footer_na 6.18e-07, i_clamp_na 0.01865, i_discharge_na 0.002376, vvss_sleep_mv 212.3
   * - sleep_parts
     - sf_cold
     - settle_vvss_mv_per_ms 0.009885, settle_vddp_mv_per_ms 7.779e-08, i_sleep_stopped_ua 3.257e-05, i_array_na 0.0281, i_header_na 2.771e-07, i_always_on_na 0.004473, i_footer_na 1.591e-06, i_clamp_na 0.02521, i_discharge_na 0.003942, vvss_sleep_mv 162
   * - sleep_parts
     - fs_hot
     - settle_vvss_mv_per_ms 0.01033, settle_vddp_mv_per_ms 1.516e-06, i_sleep_stopped_ua 0.002456, i_array_na 1.589, i_header_na 0.7825, i_always_on_na 0.08416, i_footer_na 0.007082, i_clamp_na 1.094, i_discharge_na 0.8481, vvss_sleep_mv 138

Run
---

Made at commit 47e1725 by ``make sleep-parts``, which ran:

* ``signoff sim corners/records.toml sleep_parts --corner ff_hot,tt,ss_cold,sf_cold,fs_hot --out build/signoff/records.sleep_parts``

Every figure is from the schematic (the configured netlists).
