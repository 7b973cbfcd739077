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
     - 31.48
     - 31.38
     - 31.28
     - 31.18
     - 31.08
     - 40.98
     - 40.88
     - 40.78
     - 40.68
     - 40.58
   * - 1
     - 40.48
     - 40.38
     - 40.28
     - 40.18
     - 40.08
     - 39.98
     - 39.88
     - 39.78
     - 39.68
     - 39.58
   * - 2
     - 39.48
     - 39.38
     - 39.28
     - 39.18
     - 39.08
     - 38.98
     - 38.88
     - 38.78
     - 38.68
     - 38.58
   * - 3
     - 38.48
     - 38.38
     - 38.28
     - 38.18
     - 38.08
     - 37.98
     - 37.88
     - 37.78
     - 37.68
     - 37.58
   * - 4
     - 37.48
     - 37.38
     - 37.28
     - 37.18
     - 37.08
     - 36.98
     - 36.88
     - 36.78
     - 36.68
     - 36.58
   * - 5
     - 36.48
     - 36.38
     - 36.28
     - 36.18
     - 36.08
     - 35.98
     - 35.88
     - 35.78
     - 35.68
     - 35.58
   * - 6
     - 35.48
     - 35.38
     - 35.28
     - 35.18
     - 35.08
     - 34.98
     - 34.88
     - 34.78
     - 34.68
     - 34.58
   * - 7
     - 34.48
     - 34.38
     - 34.28
     - 34.18
     - 34.08
     - 33.98
     - 33.88
     - 33.78
     - 33.68
     - 33.58
   * - 8
     - 33.48
     - 33.38
     - 33.28
     - 33.18
     - 33.08
     - 32.98
     - 32.88
     - 32.78
     - 32.68
     - 32.58
   * - 9
     - 32.48
     - 32.38
     - 32.28
     - 32.18
     - 32.08
     - 31.98
     - 31.88
     - 31.78
     - 31.68
     - 31.58

The longest wake in the model is 40.979 ns, after a release 0.5 ns after
the edge. The access time of the model is 1.479 ns.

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
     - 31.18
     - 0.29
   * - 1.3
     - 28.83
     - 40.09
     - 40.18
     - 0.22
   * - 2.3
     - 28.9
     - 39.09
     - 39.18
     - 0.23
   * - 3.3
     - 28.75
     - 38.09
     - 38.18
     - 0.23
   * - 4.3
     - 28.82
     - 37.09
     - 37.18
     - 0.24
   * - 5.3
     - 28.74
     - 36.09
     - 36.18
     - 0.25
   * - 6.3
     - 28.82
     - 35.09
     - 35.18
     - 0.25
   * - 7.3
     - 28.83
     - 34.09
     - 34.18
     - 0.26
   * - 8.3
     - 28.81
     - 33.09
     - 33.18
     - 0.27
   * - 9.3
     - 28.8
     - 32.09
     - 32.18
     - 0.28

The transistor run differs from the model in two ways. Its macro holds a
3-sigma cell in the read row, and its sleep lasts until the rails have
settled, so its inhibit ends after 28.72 to
28.90 ns against the 28.97 ns that the slice gives after a
1 us sleep. The edge that takes the first access is the same in both at 10 of the
10 sampled releases, and there the wake times differ by the access time alone. The transistor
access after the wake is 1.39 to 1.39 ns (the wake time less
the time from the release to that edge), and the model's is 1.479 ns.

Because the transistor sweep steps by 1 ns, its worst release only says that the
step in the wake lies after 0.3 ns and at most at 1.3 ns. The model places it
at 0.5 ns, where the inhibit end and the CE set-up time first miss an edge.
There the model's wake is 40.98 ns, 0.89 ns longer than the longest wake that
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
     - 265
     - 1.451
     - 1.451
     - 1.494
     - 2.9
   * - 1.71
     - 306
     - 1.299
     - 1.299
     - 1.329
     - 2.2
   * - 1.8
     - 382
     - 1.209
     - 1.209
     - 1.211
     - 0.15
   * - 1.89
     - 432
     - 1.113
     - 1.113
     - 1.117
     - 0.35
   * - 1.98
     - 412
     - 1.030
     - 1.03
     - 1.047
     - 1.6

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
     - 31.18 against 31.09 ns, 0.29 %
     - at most 15 %
     - met
   * - wake at 1.3 ns after the edge
     - 40.18 against 40.09 ns, 0.22 %
     - at most 15 %
     - met
   * - wake at 2.3 ns after the edge
     - 39.18 against 39.09 ns, 0.23 %
     - at most 15 %
     - met
   * - wake at 3.3 ns after the edge
     - 38.18 against 38.09 ns, 0.23 %
     - at most 15 %
     - met
   * - wake at 4.3 ns after the edge
     - 37.18 against 37.09 ns, 0.24 %
     - at most 15 %
     - met
   * - wake at 5.3 ns after the edge
     - 36.18 against 36.09 ns, 0.25 %
     - at most 15 %
     - met
   * - wake at 6.3 ns after the edge
     - 35.18 against 35.09 ns, 0.25 %
     - at most 15 %
     - met
   * - wake at 7.3 ns after the edge
     - 34.18 against 34.09 ns, 0.26 %
     - at most 15 %
     - met
   * - wake at 8.3 ns after the edge
     - 33.18 against 33.09 ns, 0.27 %
     - at most 15 %
     - met
   * - wake at 9.3 ns after the edge
     - 32.18 against 32.09 ns, 0.28 %
     - at most 15 %
     - met
   * - worst release phase
     - 0.5 ns in the model
     - after 0.3 ns and at most 1.3 ns, as the transistor sweep
     - met
   * - access at 1.62 V
     - 1.451 against 1.494 ns, 2.9 %
     - at most 15 %
     - met
   * - access at 1.71 V
     - 1.299 against 1.329 ns, 2.2 %
     - at most 15 %
     - met
   * - access at 1.8 V
     - 1.209 against 1.211 ns, 0.15 %
     - at most 15 %
     - met
   * - access at 1.89 V
     - 1.113 against 1.117 ns, 0.35 %
     - at most 15 %
     - met
   * - access at 1.98 V
     - 1.030 against 1.047 ns, 1.6 %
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
     - vdd_v 1.62, temp_c 85, t_wordline_ns 0.7053, t_wordline_off_ns 0.9657, wordline_peak_v 1.25, t_isolate_ns 1.015, t_sense_ns 1.079, i_cell_ua 73.66, bitline_slope_v_per_ns 3.206, c_bitline_ff 22.98, i_read_ua 24.26, amp_delay_ns 0.1635, amp_tau_ns 0.01833, amp_dv_ref_mv 100, t_output_ns 0.2549, t_inhibit_ns 28.97, t_entry_ns 36.45, setup_ce_ns 0.5547, hold_ce_ns -0.412, setup_we_ns 0.4474, hold_we_ns -0.3002, setup_a_ns 0.4323, hold_a_ns -0.3091, setup_d_ns 0.4332, hold_d_ns -0.3093, i_idle_ua 16.3, e_read_pj 3.086, e_write_pj 3.958, i_peak_ua 35.43, 10 more in the run log, q_read_fc 6.32
   * - model
     - tt vdd=1.62
     - vdd_v 1.62, temp_c 25, t_wordline_ns 0.7194, t_wordline_off_ns 0.923, wordline_peak_v 1.115, t_isolate_ns 0.9998, t_sense_ns 1.074, i_cell_ua 95.03, bitline_slope_v_per_ns 4.69, c_bitline_ff 20.26, i_read_ua 26.4, amp_delay_ns 0.1544, amp_tau_ns 0.01427, amp_dv_ref_mv 100, t_output_ns 0.2361, t_inhibit_ns 25.88, t_entry_ns 39.22, setup_ce_ns 0.6525, hold_ce_ns -0.3304, setup_we_ns 0.5568, hold_we_ns -0.2186, setup_a_ns 0.5512, hold_a_ns -0.2186, setup_d_ns 0.5538, hold_d_ns -0.2186, i_idle_ua 13, e_read_pj 2.879, e_write_pj 4.415, i_peak_ua 34.26, 10 more in the run log, q_read_fc 5.376
   * - model
     - tt vdd=1.71
     - vdd_v 1.71, temp_c 25, t_wordline_ns 0.6415, t_wordline_off_ns 0.8249, wordline_peak_v 1.163, t_isolate_ns 0.9028, t_sense_ns 0.9596, i_cell_ua 109.2, bitline_slope_v_per_ns 5.389, c_bitline_ff 20.27, i_read_ua 33.77, amp_delay_ns 0.1363, amp_tau_ns 0.01162, amp_dv_ref_mv 100, t_output_ns 0.2163, t_inhibit_ns 23.57, t_entry_ns 33.66, setup_ce_ns 0.5533, hold_ce_ns -0.2687, setup_we_ns 0.4609, hold_we_ns -0.18, setup_a_ns 0.4691, hold_a_ns -0.18, setup_d_ns 0.4717, hold_d_ns -0.18, i_idle_ua 13.81, e_read_pj 3.257, e_write_pj 5.414, i_peak_ua 40.84, 10 more in the run log, q_read_fc 6.192
   * - model
     - tt vdd=1.8
     - vdd_v 1.8, temp_c 25, t_wordline_ns 0.5964, t_wordline_off_ns 0.7724, wordline_peak_v 1.28, t_isolate_ns 0.8249, t_sense_ns 0.8905, i_cell_ua 123.7, bitline_slope_v_per_ns 6.114, c_bitline_ff 20.23, i_read_ua 43.93, amp_delay_ns 0.1226, amp_tau_ns 0.009664, amp_dv_ref_mv 100, t_output_ns 0.2093, t_inhibit_ns 21.97, t_entry_ns 29.22, setup_ce_ns 0.4911, hold_ce_ns -0.2476, setup_we_ns 0.399, hold_we_ns -0.1632, setup_a_ns 0.4032, hold_a_ns -0.1632, setup_d_ns 0.4052, hold_d_ns -0.1633, i_idle_ua 14.53, e_read_pj 3.695, e_write_pj 6.626, i_peak_ua 56.46, 10 more in the run log, q_read_fc 7.733
   * - model
     - tt vdd=1.89
     - vdd_v 1.89, temp_c 25, t_wordline_ns 0.5443, t_wordline_off_ns 0.7091, wordline_peak_v 1.32, t_isolate_ns 0.7671, t_sense_ns 0.8179, i_cell_ua 138.3, bitline_slope_v_per_ns 6.859, c_bitline_ff 20.16, i_read_ua 52.87, amp_delay_ns 0.1118, amp_tau_ns 0.008184, amp_dv_ref_mv 100, t_output_ns 0.195, t_inhibit_ns 20.6, t_entry_ns 25.8, setup_ce_ns 0.429, hold_ce_ns -0.2251, setup_we_ns 0.345, hold_we_ns -0.1409, setup_a_ns 0.3549, hold_a_ns -0.1409, setup_d_ns 0.3566, hold_d_ns -0.141, i_idle_ua 15.38, e_read_pj 4.152, e_write_pj 7.981, i_peak_ua 62.87, 10 more in the run log, q_read_fc 8.715
   * - model
     - tt vdd=1.98
     - vdd_v 1.98, temp_c 25, t_wordline_ns 0.509, t_wordline_off_ns 0.6512, wordline_peak_v 1.32, t_isolate_ns 0.7099, t_sense_ns 0.7561, i_cell_ua 152.9, bitline_slope_v_per_ns 7.622, c_bitline_ff 20.07, i_read_ua 58.16, amp_delay_ns 0.1031, amp_tau_ns 0.007056, amp_dv_ref_mv 100, t_output_ns 0.1809, t_inhibit_ns 19.81, t_entry_ns 22.97, setup_ce_ns 0.3942, hold_ce_ns -0.1974, setup_we_ns 0.3066, hold_we_ns -0.1229, setup_a_ns 0.318, hold_a_ns -0.1229, setup_d_ns 0.3198, hold_d_ns -0.123, i_idle_ua 16.25, e_read_pj 4.643, e_write_pj 9.366, i_peak_ua 63.96, 10 more in the run log, q_read_fc 8.271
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
     - 1.69147 % (at most 15) at fs_hot
   * - model_wake_agreement
     - met on the schematic
     - 0.257473 % (at most 15) at fs_hot
   * - model_agreement
     - met on the schematic
     - 2.89821 % (at most 15) at tt vdd=1.62; 5 values from 0.1806 to 2.8982
   * - model_wake_agreement
     - met on the schematic
     - 0.495392 % (at most 15) at tt vdd=1.8; 5 values from 0.37885 to 0.49539
   * - sleep_current
     - met on the schematic
     - 0.1727 uA (at most 1.5) at ff_hot temp=25.0; 2 values from 0.1691 to 0.1727
   * - sleep_current_stretch
     - met on the schematic
     - 0.1727 uA (at most 0.5) at ff_hot temp=25.0; 2 values from 0.1691 to 0.1727

Run
---

The record was written at commit 673b211 by ``make model-records``. The transistor runs were made by:

* ``signoff sim signoff/bigkeep16.toml model --corner fs_hot --out build/signoff/model_records.fs_hot``, at commit 673b211
* ``signoff sim signoff/bigkeep16.toml model --corner tt --at vdd=1.62,1.71,1.8,1.89,1.98 --out build/signoff/model_records.supply``, at commit 673b211
* ``signoff sim signoff/bigkeep16.toml sleep --corner ff_hot --at temp=25,55 --out build/signoff/model_records.sleep``, at commit 673b211

Every curve comes from the timed model in Icarus on the block figures of those
runs. The transistor figures are the model bench's access times, the sleep
bench's currents and, for the wake, the table of the record Wake release phase,
whose own run is named there. Each transistor run simulates the extracted column
with the schematics of the other blocks.
