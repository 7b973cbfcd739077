Corner crossings
================

The main corners hold supply and temperature together (slow with cold and low
supply, fast with hot and high supply). These runs take the shortest bench of
each block to the crossings that the specification's ranges allow, with the
rows that the main configuration holds for those benches.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - R and C
   * - ss_cold_hv
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_lv
     - ff
     - 1.62
     - 85
     - low
   * - ss_cold_rclow
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_rchigh
     - ff
     - 1.98
     - 85
     - high
   * - ss_hot (wake only)
     - ss
     - 1.62
     - 85
     - high
   * - sf_hot (wake only)
     - sf
     - 1.62
     - 85
     - typical

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Where
     - Figures or failure
   * - read
     - ss_cold_hv
     - t_access_ns 1.21, dv_sae_mv 454.1
   * - read
     - ff_hot_lv
     - t_access_ns 1.225, dv_sae_mv 184.1
   * - read
     - ss_cold_rclow
     - t_access_ns 1.906, dv_sae_mv 328.3
   * - read
     - ff_hot_rchigh
     - t_access_ns 0.9196, dv_sae_mv 259.5
   * - sa_offset
     - ss_cold_hv mismatch
     - offset_mv -15.72 to 7.715
   * - sa_offset
     - ff_hot_lv mismatch
     - offset_mv -13.48 to 9.183
   * - sa_offset
     - ss_cold_rclow mismatch
     - offset_mv -15.33 to 7.715
   * - sa_offset
     - ff_hot_rchigh mismatch
     - offset_mv -13.67 to 8.989
   * - read_disturb
     - ss_cold_hv wl_rise=50p
     - pre_start 0.6222 to 1.98, vddmin_v 1.06
   * - read_disturb
     - ss_cold_hv wl_rise=250p
     - pre_start 0.6305 to 1.98, vddmin_v 1.06
   * - read_disturb
     - ss_cold_hv wl_rise=1n
     - pre_start 0.6611 to 1.98, vddmin_v 1.06
   * - read_disturb
     - ff_hot_lv wl_rise=50p
     - pre_start 0.4266 to 1.98, vddmin_v 0.68
   * - read_disturb
     - ff_hot_lv wl_rise=250p
     - pre_start 0.4383 to 1.98, vddmin_v 0.68
   * - read_disturb
     - ff_hot_lv wl_rise=1n
     - pre_start 0.4803 to 1.98, vddmin_v 0.68
   * - read_disturb
     - ss_cold_rclow wl_rise=50p
     - pre_start 0.6222 to 1.98, vddmin_v 1.06
   * - read_disturb
     - ss_cold_rclow wl_rise=250p
     - pre_start 0.6305 to 1.98, vddmin_v 1.06
   * - read_disturb
     - ss_cold_rclow wl_rise=1n
     - pre_start 0.6611 to 1.98, vddmin_v 1.06
   * - read_disturb
     - ff_hot_rchigh wl_rise=50p
     - pre_start 0.4266 to 1.98, vddmin_v 0.68
   * - read_disturb
     - ff_hot_rchigh wl_rise=250p
     - pre_start 0.4383 to 1.98, vddmin_v 0.68
   * - read_disturb
     - ff_hot_rchigh wl_rise=1n
     - pre_start 0.4803 to 1.98, vddmin_v 0.68
   * - sleep
     - ss_cold_hv
     - settle_vvss_mv_per_ms 0.7231, settle_vddp_mv_per_ms 0.03986, i_sleep_ua 0.1618
   * - sleep
     - ff_hot_lv
     - settle_vvss_mv_per_ms 0.002245, settle_vddp_mv_per_ms 0.001239, i_sleep_ua 0.08718
   * - sleep
     - ss_cold_rclow
     - settle_vvss_mv_per_ms 2.427, settle_vddp_mv_per_ms 0.06206, i_sleep_ua 0.06437
   * - sleep
     - ff_hot_rchigh
     - settle_vvss_mv_per_ms 0.0007523, settle_vddp_mv_per_ms 0.0009353, i_sleep_ua 0.1695
   * - write_margin
     - ss_cold_hv
     - vddmin_v 1.3, corner_errors 0
   * - write_margin
     - ff_hot_lv
     - vddmin_v 1.06, corner_errors 0
   * - write_margin
     - ss_cold_rclow
     - vddmin_v 1.3, corner_errors 0
   * - write_margin
     - ff_hot_rchigh
     - vddmin_v 1.06, corner_errors 0
   * - wake
     - ss_cold_hv
     - sleep_fall 1.05e-06, inhibit_end 1.068e-06, settle_vvss_mv_per_ms 0.6633, settle_vddp_mv_per_ms 0.03871, t_inhibit_probe_ns 17.96, t_inhibit_ns 17.99, t_wake_ns 28.26
   * - wake
     - ff_hot_lv
     - sleep_fall 1.05e-06, inhibit_end 1.076e-06, settle_vvss_mv_per_ms 0.0008807, settle_vddp_mv_per_ms 0.001233, t_inhibit_probe_ns 26.32, t_inhibit_ns 26.35, t_wake_ns 36.62
   * - wake
     - ss_cold_rclow
     - sleep_fall 1.05e-06, inhibit_end 1.078e-06, settle_vvss_mv_per_ms 2.182, settle_vddp_mv_per_ms 0.05866, t_inhibit_probe_ns 27.46, t_inhibit_ns 27.52, t_wake_ns 38.47
   * - wake
     - ff_hot_rchigh
     - sleep_fall 1.05e-06, inhibit_end 1.073e-06, settle_vvss_mv_per_ms 0.001467, settle_vddp_mv_per_ms 0.0009352, t_inhibit_probe_ns 23.01, t_inhibit_ns 23.02, t_wake_ns 33.04
   * - wake
     - ss_hot
     - sleep_fall 1.05e-06, inhibit_end 1.084e-06, settle_vvss_mv_per_ms 0.2887, settle_vddp_mv_per_ms 0.01602, t_inhibit_probe_ns 33.33, t_inhibit_ns 33.32, t_wake_ns 44.23
   * - wake
     - sf_hot
     - sleep_fall 1.05e-06, inhibit_end 1.081e-06, settle_vvss_mv_per_ms 2.253, settle_vddp_mv_per_ms 0.02929, t_inhibit_probe_ns 30.38, t_inhibit_ns 30.43, t_wake_ns 41.01

The rows that signoff judged:

.. list-table::
   :header-rows: 1

   * - Row
     - Status
     - Figure
   * - access_time
     - met on the schematic
     - 1.906 ns (at most 6) at ss_cold_rclow; 4 values from 0.9196 to 1.906
   * - bl_differential
     - met on the schematic
     - 184.1 mV (at least 90) at ff_hot_lv; 4 values from 184.1 to 454.1
   * - sa_offset_sigma
     - met on the schematic
     - 6.697195 mV (at most 12) at ss_cold_hv, sigma of 40 samples; 4 values from 6.4694 to 6.6972
   * - read_vddmin
     - met on the schematic
     - 1.06 V (at most 1.45) at ss_cold_hv wl_rise=50p; 12 values from 0.68 to 1.06
   * - sleep_current
     - met on the schematic
     - 0.1695 uA (at most 1.5) at ff_hot_rchigh; 4 values from 0.06437 to 0.1695
   * - sleep_current_stretch
     - met on the schematic
     - 0.1695 uA (at most 0.5) at ff_hot_rchigh; 4 values from 0.06437 to 0.1695
   * - write_vddmin
     - met on the schematic
     - 1.3 V (at most 1.4) at ss_cold_hv; 4 values from 1.06 to 1.3
   * - bl_differential_all
     - met on the schematic
     - 184.1 mV (at least 90) at ff_hot_lv; 4 values from 184.1 to 454.1
   * - write_3sigma_corner
     - met on the schematic
     - 0 (at most 0) at ss_cold_hv; 4 values from 0 to 0
   * - wake_time
     - met on the schematic
     - 44.23 ns (at most 100) at ss_hot; 6 values from 28.26 to 44.23

Wake
----

The datasheet's wake time, the model's wake window and the sequencer's count
take the worst of these runs. t_inhibit runs from SLEEP falling to the end of
the access inhibit, after the short sleep that times it and after the timed
release, and t_wake to the first correct read.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_inhibit, short sleep (ns)
     - t_inhibit, timed release (ns)
     - t_wake (ns)
   * - ss_cold_hv
     - 17.96
     - 17.99
     - 28.26
   * - ff_hot_lv
     - 26.32
     - 26.35
     - 36.62
   * - ss_cold_rclow
     - 27.46
     - 27.52
     - 38.47
   * - ff_hot_rchigh
     - 23.01
     - 23.02
     - 33.04
   * - ss_hot
     - 33.33
     - 33.32
     - 44.23
   * - sf_hot
     - 30.38
     - 30.43
     - 41.01

The longest wake of these runs is 44.23 ns at ss_hot.

Run
---

Made at commit f48c392 by ``make crossings``, which ran:

* ``signoff sim corners/crossings.toml read sa_offset read_disturb write_margin sleep --corner ss_cold_hv,ff_hot_lv,ss_cold_rclow,ff_hot_rchigh --out build/signoff/crossings.blocks``
* ``signoff sim corners/crossings.toml wake --corner ss_cold_hv,ff_hot_lv,ss_cold_rclow,ff_hot_rchigh,ss_hot,sf_hot --out build/signoff/crossings.wake``

Every figure is from the schematic (the configured netlists).
