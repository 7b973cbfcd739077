Timed model records
===================

The timed model (README, Timed model) is characterised at the five corners in
CI and checked there against the transistor macro at one release and one supply.
These records run the model over the ranges that CI does not cover, and check
it against transistor figures wherever both exist. Every curve comes from the
model, and the points that come from transistor runs are named as such. You can
rerun the records with ``make model-records``.

.. image:: model_wake.png

.. image:: model_supply.png

.. image:: model_sleep.png

Wake time over the release phase
--------------------------------

The host reads the retained word in every cycle, and SLEEP is released at
100 phases 0.1 ns apart after a rising edge of a 10 ns clock.
The model takes an access once the inhibit has ended a CE set-up time
before the edge, which with these figures is 28.97 + 0.555 ns after
the release. The first edge after that returns the word an access time later.
The table gives the model's wake time, SLEEP falling to the first correct Q,
by the release after the edge (the row gives the whole nanoseconds and the
column the tenths).

.. list-table::
   :header-rows: 1

   * - Release (ns)
     - +0.0
     - +0.1
     - +0.2
     - +0.3
     - +0.4
     - +0.5
     - +0.6
     - +0.7
     - +0.8
     - +0.9
   * - 0
     - 31.46
     - 31.36
     - 31.26
     - 31.16
     - 31.06
     - 40.96
     - 40.86
     - 40.76
     - 40.66
     - 40.56
   * - 1
     - 40.46
     - 40.36
     - 40.26
     - 40.16
     - 40.06
     - 39.96
     - 39.86
     - 39.76
     - 39.66
     - 39.56
   * - 2
     - 39.46
     - 39.36
     - 39.26
     - 39.16
     - 39.06
     - 38.96
     - 38.86
     - 38.76
     - 38.66
     - 38.56
   * - 3
     - 38.46
     - 38.36
     - 38.26
     - 38.16
     - 38.06
     - 37.96
     - 37.86
     - 37.76
     - 37.66
     - 37.56
   * - 4
     - 37.46
     - 37.36
     - 37.26
     - 37.16
     - 37.06
     - 36.96
     - 36.86
     - 36.76
     - 36.66
     - 36.56
   * - 5
     - 36.46
     - 36.36
     - 36.26
     - 36.16
     - 36.06
     - 35.96
     - 35.86
     - 35.76
     - 35.66
     - 35.56
   * - 6
     - 35.46
     - 35.36
     - 35.26
     - 35.16
     - 35.06
     - 34.96
     - 34.86
     - 34.76
     - 34.66
     - 34.56
   * - 7
     - 34.46
     - 34.36
     - 34.26
     - 34.16
     - 34.06
     - 33.96
     - 33.86
     - 33.76
     - 33.66
     - 33.56
   * - 8
     - 33.46
     - 33.36
     - 33.26
     - 33.16
     - 33.06
     - 32.96
     - 32.86
     - 32.76
     - 32.66
     - 32.56
   * - 9
     - 32.46
     - 32.36
     - 32.26
     - 32.16
     - 32.06
     - 31.96
     - 31.86
     - 31.76
     - 31.66
     - 31.56

The longest wake in the model is 40.959 ns, after a release 0.5 ns after
the edge. The access time of the model is 1.459 ns.

The transistor sweep of the wake bench (the record Wake release phase) sampled
the release every nanosecond. At those releases the two compare as below.

.. list-table::
   :header-rows: 1

   * - Release (ns)
     - t_inhibit, transistor (ns)
     - t_wake, transistor (ns)
     - t_wake, model (ns)
     - Error (%)
   * - 0.3
     - 28.72
     - 31.09
     - 31.16
     - 0.22
   * - 1.3
     - 28.83
     - 40.09
     - 40.16
     - 0.17
   * - 2.3
     - 28.9
     - 39.09
     - 39.16
     - 0.18
   * - 3.3
     - 28.75
     - 38.09
     - 38.16
     - 0.18
   * - 4.3
     - 28.82
     - 37.09
     - 37.16
     - 0.19
   * - 5.3
     - 28.74
     - 36.09
     - 36.16
     - 0.19
   * - 6.3
     - 28.82
     - 35.09
     - 35.16
     - 0.2
   * - 7.3
     - 28.83
     - 34.09
     - 34.16
     - 0.2
   * - 8.3
     - 28.81
     - 33.09
     - 33.16
     - 0.21
   * - 9.3
     - 28.8
     - 32.09
     - 32.16
     - 0.22

The transistor run differs from the model in two ways. Its macro holds a
3-sigma cell in the read row, and its sleep lasts until the rails have
settled, so its inhibit ends after 28.72 to
28.90 ns against the 28.97 ns that the slice gives after a
1 us sleep. The edge that takes the first access is the same in both at 10 of the
10 sampled releases, and there the wake times differ by the access time alone. The transistor
access after the wake is 1.39 to 1.39 ns (the wake time less
the time from the release to that edge), and the model's is 1.459 ns.

Because the transistor sweep steps by 1 ns, its worst release only says that the
step in the wake lies after 0.3 ns and at most at 1.3 ns. The model places it
at 0.5 ns, where the inhibit end and the CE set-up time first miss an edge.
There the model's wake is 40.96 ns, 0.87 ns longer than the longest wake that
the transistor sweep sampled. That figure is the model's, and no transistor run was
made at that release.

Access time against supply
--------------------------

The model bench characterised the blocks at tt (25 C) at each supply, and the
model's access time below comes from those figures through its own function.
The transistor access time is the one that the same bench measured on the macro
at that supply, on the same pins.

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - Differential, model (mV)
     - t_access, model (ns)
     - t_access, model replay (ns)
     - t_access, transistor (ns)
     - Error (%)
   * - 1.62
     - 955
     - 1.433
     - 1.433
     - 1.494
     - 4.1
   * - 1.71
     - 988
     - 1.286
     - 1.286
     - 1.329
     - 3.3
   * - 1.8
     - 1076
     - 1.199
     - 1.199
     - 1.211
     - 0.97
   * - 1.89
     - 1130
     - 1.105
     - 1.105
     - 1.123
     - 1.6
   * - 1.98
     - 1084
     - 1.023
     - 1.023
     - 1.047
     - 2.2

The model replay column is the model bench's own replay of the model in Icarus,
timed from the CLK pin to the last Q bit, and it should equal the function's
figure.

Sleep current over temperature
------------------------------

The model's sleep current is i_sleep_ua at temp_c, and it doubles every
sleep_doubling_c. These two figures were fitted to the sleep bench at the ff_hot
corner (ff, 1.98 V, low R and C) with its temperature set to two values below
85 C by ``--at temp``, so that the CI figure at 85 C is a check
of the fit and not one of its inputs. Note that the fitted figures are given
here only, and the model's defaults are unchanged.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - i_sleep_ua, transistor (uA)
   * - 25
     - 0.1727
   * - 55
     - 0.1691

The fit gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - temp_c
     - 25
   * - i_sleep_ua
     - 0.1727
   * - sleep_doubling_c
     - -987

With these figures the model gives:

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - sleep_ua, model (uA)
   * - -40
     - 0.1808
   * - -15
     - 0.1776
   * - 10
     - 0.1745
   * - 25
     - 0.1727
   * - 35
     - 0.1715
   * - 55
     - 0.1691
   * - 60
     - 0.1685
   * - 85
     - 0.1656

At 85 C the model gives 0.1656 uA, 2.3 % below the CI figure of 0.1695 uA
(README, Results, sleep current at ff_hot).

Note that the current falls slightly with temperature, so the fitted interval is
negative and the model halves the current every 987 C. The sleep current
is set mostly by the retention bias (README, Device currents) and not by leakage,
so the model's doubling form, which assumes leakage, does not describe it. The
check that the current rises is written down as failed for that reason.

The model's figures outside 25 to 55 C are extrapolations, and no
transistor run was made at -40 C.

Checks
------

Each agreement check allows 15 %, the bound of the model bench's rows in CI.

.. list-table::
   :header-rows: 1

   * - Check
     - Figure
     - Limit
     - Result
   * - wake at 0.3 ns after the edge
     - 31.16 against 31.09 ns, 0.22 %
     - at most 15 %
     - met
   * - wake at 1.3 ns after the edge
     - 40.16 against 40.09 ns, 0.17 %
     - at most 15 %
     - met
   * - wake at 2.3 ns after the edge
     - 39.16 against 39.09 ns, 0.18 %
     - at most 15 %
     - met
   * - wake at 3.3 ns after the edge
     - 38.16 against 38.09 ns, 0.18 %
     - at most 15 %
     - met
   * - wake at 4.3 ns after the edge
     - 37.16 against 37.09 ns, 0.19 %
     - at most 15 %
     - met
   * - wake at 5.3 ns after the edge
     - 36.16 against 36.09 ns, 0.19 %
     - at most 15 %
     - met
   * - wake at 6.3 ns after the edge
     - 35.16 against 35.09 ns, 0.2 %
     - at most 15 %
     - met
   * - wake at 7.3 ns after the edge
     - 34.16 against 34.09 ns, 0.2 %
     - at most 15 %
     - met
   * - wake at 8.3 ns after the edge
     - 33.16 against 33.09 ns, 0.21 %
     - at most 15 %
     - met
   * - wake at 9.3 ns after the edge
     - 32.16 against 32.09 ns, 0.22 %
     - at most 15 %
     - met
   * - worst release phase
     - 0.5 ns in the model
     - after 0.3 ns and at most 1.3 ns, as the transistor sweep
     - met
   * - access at 1.62 V
     - 1.433 against 1.494 ns, 4.1 %
     - at most 15 %
     - met
   * - access at 1.71 V
     - 1.286 against 1.329 ns, 3.3 %
     - at most 15 %
     - met
   * - access at 1.8 V
     - 1.199 against 1.211 ns, 0.97 %
     - at most 15 %
     - met
   * - access at 1.89 V
     - 1.105 against 1.123 ns, 1.6 %
     - at most 15 %
     - met
   * - access at 1.98 V
     - 1.023 against 1.047 ns, 2.2 %
     - at most 15 %
     - met
   * - sleep current rises with temperature
     - sleep_doubling_c -987 C
     - positive, as for leakage
     - failed
   * - sleep current at 85 C
     - 0.1656 against 0.1695 uA, 2.3 %
     - at most 15 %
     - met

The transistor runs printed:

.. list-table::
   :header-rows: 1

   * - Bench
     - Where
     - Figures or failure
   * - model
     - fs_hot
     - vdd_v 1.62, temp_c 85, t_wordline_ns 0.7053, t_wordline_off_ns 0.9657, wordline_peak_v 1.25, t_isolate_ns 1.015, t_sense_ns 1.079, i_cell_ua 73.66, bitline_slope_v_per_ns 3.206, c_bitline_ff 22.98, amp_delay_ns 0.1635, amp_tau_ns 0.01833, amp_dv_ref_mv 100, t_output_ns 0.2549, t_inhibit_ns 28.97, t_entry_ns 36.45, setup_ce_ns 0.5547, hold_ce_ns -0.412, setup_we_ns 0.4474, hold_we_ns -0.3002, setup_a_ns 0.4323, hold_a_ns -0.3091, setup_d_ns 0.4332, hold_d_ns -0.3093, t_inhibit_macro_ns 28.81, t_access_transistor_ns 1.504, t_access_model_ns 1.459, access_error_pct 3.023, t_wake_transistor_ns 32.86, 1 more in the run log, t_wake_model_ns 32.93
   * - model
     - tt vdd=1.62
     - vdd_v 1.62, temp_c 25, t_wordline_ns 0.7194, t_wordline_off_ns 0.923, wordline_peak_v 1.115, t_isolate_ns 0.9998, t_sense_ns 1.074, i_cell_ua 95.03, bitline_slope_v_per_ns 4.69, c_bitline_ff 20.26, amp_delay_ns 0.1544, amp_tau_ns 0.01427, amp_dv_ref_mv 100, t_output_ns 0.2361, t_inhibit_ns 25.88, t_entry_ns 39.22, setup_ce_ns 0.6525, hold_ce_ns -0.3304, setup_we_ns 0.5568, hold_we_ns -0.2186, setup_a_ns 0.5512, hold_a_ns -0.2186, setup_d_ns 0.5538, hold_d_ns -0.2186, t_inhibit_macro_ns 25.66, t_access_transistor_ns 1.494, t_access_model_ns 1.433, access_error_pct 4.104, t_wake_transistor_ns 29.71, 1 more in the run log, t_wake_model_ns 29.81
   * - model
     - tt vdd=1.71
     - vdd_v 1.71, temp_c 25, t_wordline_ns 0.6415, t_wordline_off_ns 0.8249, wordline_peak_v 1.163, t_isolate_ns 0.9028, t_sense_ns 0.9596, i_cell_ua 109.2, bitline_slope_v_per_ns 5.389, c_bitline_ff 20.27, amp_delay_ns 0.1363, amp_tau_ns 0.01162, amp_dv_ref_mv 100, t_output_ns 0.2163, t_inhibit_ns 23.57, t_entry_ns 33.66, setup_ce_ns 0.5533, hold_ce_ns -0.2687, setup_we_ns 0.4609, hold_we_ns -0.18, setup_a_ns 0.4691, hold_a_ns -0.18, setup_d_ns 0.4717, hold_d_ns -0.18, t_inhibit_macro_ns 23.35, t_access_transistor_ns 1.329, t_access_model_ns 1.286, access_error_pct 3.258, t_wake_transistor_ns 27.25, 1 more in the run log, t_wake_model_ns 27.35
   * - model
     - tt vdd=1.8
     - vdd_v 1.8, temp_c 25, t_wordline_ns 0.5964, t_wordline_off_ns 0.7724, wordline_peak_v 1.28, t_isolate_ns 0.8249, t_sense_ns 0.8905, i_cell_ua 123.7, bitline_slope_v_per_ns 6.114, c_bitline_ff 20.23, amp_delay_ns 0.1226, amp_tau_ns 0.009664, amp_dv_ref_mv 100, t_output_ns 0.2093, t_inhibit_ns 21.97, t_entry_ns 29.22, setup_ce_ns 0.4911, hold_ce_ns -0.2476, setup_we_ns 0.399, hold_we_ns -0.1632, setup_a_ns 0.4032, hold_a_ns -0.1632, setup_d_ns 0.4052, hold_d_ns -0.1633, t_inhibit_macro_ns 21.83, t_access_transistor_ns 1.211, t_access_model_ns 1.199, access_error_pct 1.008, t_wake_transistor_ns 25.55, 1 more in the run log, t_wake_model_ns 25.67
   * - model
     - tt vdd=1.89
     - vdd_v 1.89, temp_c 25, t_wordline_ns 0.5443, t_wordline_off_ns 0.7091, wordline_peak_v 1.32, t_isolate_ns 0.7671, t_sense_ns 0.8179, i_cell_ua 138.3, bitline_slope_v_per_ns 6.859, c_bitline_ff 20.16, amp_delay_ns 0.1118, amp_tau_ns 0.008184, amp_dv_ref_mv 100, t_output_ns 0.195, t_inhibit_ns 20.6, t_entry_ns 25.8, setup_ce_ns 0.429, hold_ce_ns -0.2251, setup_we_ns 0.345, hold_we_ns -0.1409, setup_a_ns 0.3549, hold_a_ns -0.1409, setup_d_ns 0.3566, hold_d_ns -0.141, t_inhibit_macro_ns 20.73, t_access_transistor_ns 1.123, t_access_model_ns 1.105, access_error_pct 1.63, t_wake_transistor_ns 24.11, 1 more in the run log, t_wake_model_ns 24.2
   * - model
     - tt vdd=1.98
     - vdd_v 1.98, temp_c 25, t_wordline_ns 0.509, t_wordline_off_ns 0.6512, wordline_peak_v 1.32, t_isolate_ns 0.7099, t_sense_ns 0.7561, i_cell_ua 152.9, bitline_slope_v_per_ns 7.622, c_bitline_ff 20.07, amp_delay_ns 0.1031, amp_tau_ns 0.007056, amp_dv_ref_mv 100, t_output_ns 0.1809, t_inhibit_ns 19.81, t_entry_ns 22.97, setup_ce_ns 0.3942, hold_ce_ns -0.1974, setup_we_ns 0.3066, hold_we_ns -0.1229, setup_a_ns 0.318, hold_a_ns -0.1229, setup_d_ns 0.3198, hold_d_ns -0.123, t_inhibit_macro_ns 20.03, t_access_transistor_ns 1.047, t_access_model_ns 1.023, access_error_pct 2.252, t_wake_transistor_ns 23.25, 1 more in the run log, t_wake_model_ns 23.33
   * - sleep
     - ff_hot temp=25.0
     - settle_vvss_mv_per_ms 0.04526, settle_vddp_mv_per_ms 0.005088, i_sleep_ua 0.1727
   * - sleep
     - ff_hot temp=55.0
     - settle_vvss_mv_per_ms 0.02231, settle_vddp_mv_per_ms 0.008399, i_sleep_ua 0.1691

The rows that signoff judged:

.. list-table::
   :header-rows: 1

   * - Row
     - Status
     - Figure
   * - model_agreement
     - met on the schematic
     - 3.02269 % (at most 15) at fs_hot
   * - model_wake_agreement
     - met on the schematic
     - 0.198522 % (at most 15) at fs_hot
   * - model_agreement
     - met on the schematic
     - 4.10377 % (at most 15) at tt vdd=1.62; 5 values from 1.0076 to 4.1038
   * - model_wake_agreement
     - met on the schematic
     - 0.456457 % (at most 15) at tt vdd=1.8; 5 values from 0.34305 to 0.45646
   * - sleep_current
     - met on the schematic
     - 0.1727 uA (at most 1.5) at ff_hot temp=25.0; 2 values from 0.1691 to 0.1727
   * - sleep_current_stretch
     - met on the schematic
     - 0.1727 uA (at most 0.5) at ff_hot temp=25.0; 2 values from 0.1691 to 0.1727

Run
---

The record was written at commit 2938c83 by ``make model-records``. The transistor runs were made by:

* ``signoff sim signoff/bigkeep16.toml model --corner fs_hot --out build/signoff/model_records.fs_hot``, at commit fab91e5
* ``signoff sim signoff/bigkeep16.toml model --corner tt --at vdd=1.62,1.71,1.8,1.89,1.98 --out build/signoff/model_records.supply``, at commit fab91e5
* ``signoff sim signoff/bigkeep16.toml sleep --corner ff_hot --at temp=25,55 --out build/signoff/model_records.sleep``, at commit fab91e5

Every curve comes from the timed model in Icarus on the block figures of those
runs. The transistor figures are the model bench's access times, the sleep
bench's currents and, for the wake, the table of the record Wake release phase,
whose own run is named there. Each transistor run simulates the extracted column
with the schematics of the other blocks.
