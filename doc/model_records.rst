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
before the edge, which with these figures is 28.61 + 0.545 ns after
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
     - 31.69
     - 31.59
     - 31.49
     - 31.39
     - 31.29
     - 31.19
     - 31.09
     - 30.99
     - 30.89
     - 40.79
   * - 1
     - 40.69
     - 40.59
     - 40.49
     - 40.39
     - 40.29
     - 40.19
     - 40.09
     - 39.99
     - 39.89
     - 39.79
   * - 2
     - 39.69
     - 39.59
     - 39.49
     - 39.39
     - 39.29
     - 39.19
     - 39.09
     - 38.99
     - 38.89
     - 38.79
   * - 3
     - 38.69
     - 38.59
     - 38.49
     - 38.39
     - 38.29
     - 38.19
     - 38.09
     - 37.99
     - 37.89
     - 37.79
   * - 4
     - 37.69
     - 37.59
     - 37.49
     - 37.39
     - 37.29
     - 37.19
     - 37.09
     - 36.99
     - 36.89
     - 36.79
   * - 5
     - 36.69
     - 36.59
     - 36.49
     - 36.39
     - 36.29
     - 36.19
     - 36.09
     - 35.99
     - 35.89
     - 35.79
   * - 6
     - 35.69
     - 35.59
     - 35.49
     - 35.39
     - 35.29
     - 35.19
     - 35.09
     - 34.99
     - 34.89
     - 34.79
   * - 7
     - 34.69
     - 34.59
     - 34.49
     - 34.39
     - 34.29
     - 34.19
     - 34.09
     - 33.99
     - 33.89
     - 33.79
   * - 8
     - 33.69
     - 33.59
     - 33.49
     - 33.39
     - 33.29
     - 33.19
     - 33.09
     - 32.99
     - 32.89
     - 32.79
   * - 9
     - 32.69
     - 32.59
     - 32.49
     - 32.39
     - 32.29
     - 32.19
     - 32.09
     - 31.99
     - 31.89
     - 31.79

The longest wake in the model is 40.793 ns, after a release 0.9 ns after
the edge. The access time of the model is 1.693 ns.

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
     - 31.39
     - 0.97
   * - 1.3
     - 28.83
     - 40.09
     - 40.39
     - 0.76
   * - 2.3
     - 28.9
     - 39.09
     - 39.39
     - 0.78
   * - 3.3
     - 28.75
     - 38.09
     - 38.39
     - 0.8
   * - 4.3
     - 28.82
     - 37.09
     - 37.39
     - 0.82
   * - 5.3
     - 28.74
     - 36.09
     - 36.39
     - 0.84
   * - 6.3
     - 28.82
     - 35.09
     - 35.39
     - 0.86
   * - 7.3
     - 28.83
     - 34.09
     - 34.39
     - 0.89
   * - 8.3
     - 28.81
     - 33.09
     - 33.39
     - 0.92
   * - 9.3
     - 28.8
     - 32.09
     - 32.39
     - 0.94

The transistor run differs from the model in two ways. Its macro holds a
3-sigma cell in the read row, and its sleep lasts until the rails have
settled, so its inhibit ends after 28.72 to
28.90 ns against the 28.61 ns that the slice gives after a
1 us sleep. The edge that takes the first access is the same in both at 10 of the
10 sampled releases, and there the wake times differ by the access time alone. The transistor
access after the wake is 1.39 to 1.39 ns (the wake time less
the time from the release to that edge), and the model's is 1.693 ns.

Because the transistor sweep steps by 1 ns, its worst release only says that the
step in the wake lies after 0.3 ns and at most at 1.3 ns. The model places it
at 0.9 ns, where the inhibit end and the CE set-up time first miss an edge.
There the model's wake is 40.79 ns, 0.70 ns longer than the longest wake that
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
     - 616
     - 1.674
     - 1.674
     - 1.698
     - 1.4
   * - 1.71
     - 654
     - 1.476
     - 1.476
     - 1.498
     - 1.4
   * - 1.8
     - 686
     - 1.371
     - 1.371
     - 1.373
     - 0.15
   * - 1.89
     - 724
     - 1.247
     - 1.247
     - 1.267
     - 1.6
   * - 1.98
     - 782
     - 1.161
     - 1.161
     - 1.177
     - 1.4

The model replay column is the model bench's own replay of the model in Icarus,
timed from the CLK pin to the last Q bit, and it should equal the function's
figure.

Sleep current over temperature
------------------------------

The model bench at this corner took the sleep current of the macro at 85 C,
its own temperature, and at 55 C, each from the DC solution of the sleeping
macro, and the model doubles it every sleep_doubling_c. The sleep bench ran at
the same corner (ff, 1.98 V, low R and C) with its temperature set by ``--at temp``.
It gives the larger of its clock-running and clock-stopped means. Both benches run
with ngspice's default gmin, whose current across the junctions of the sleeping
macro is much of the figure where leakage is small (README, Timed model).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - i_sleep_ua
     - 0.006641 uA at 85 C
   * - Sleep current at the second temperature
     - 0.001597 uA at 55 C
   * - sleep_doubling_c
     - 14.6 C

The model against the sleep bench:

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - i_sleep_ua, sleep bench (uA)
     - sleep_ua, model (uA)
     - Error (%)
   * - 25
     - 0.0005902
     - 0.0003842
     - 35
   * - 55
     - 0.001598
     - 0.001597
     - 0.042
   * - 85
     - 0.006642
     - 0.006641
     - 0.0081

Over the whole range the model gives:

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - sleep_ua, model (uA)
   * - -40
     - 1.752e-05
   * - -15
     - 5.746e-05
   * - 10
     - 0.0001884
   * - 25
     - 0.0003842
   * - 35
     - 0.0006178
   * - 55
     - 0.001597
   * - 60
     - 0.002026
   * - 85
     - 0.006641

The model's figures outside 55 to 85 C are extrapolations of its two points.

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
     - 31.39 against 31.09 ns, 0.97 %
     - at most 15 %
     - met
   * - wake at 1.3 ns after the edge
     - 40.39 against 40.09 ns, 0.76 %
     - at most 15 %
     - met
   * - wake at 2.3 ns after the edge
     - 39.39 against 39.09 ns, 0.78 %
     - at most 15 %
     - met
   * - wake at 3.3 ns after the edge
     - 38.39 against 38.09 ns, 0.8 %
     - at most 15 %
     - met
   * - wake at 4.3 ns after the edge
     - 37.39 against 37.09 ns, 0.82 %
     - at most 15 %
     - met
   * - wake at 5.3 ns after the edge
     - 36.39 against 36.09 ns, 0.84 %
     - at most 15 %
     - met
   * - wake at 6.3 ns after the edge
     - 35.39 against 35.09 ns, 0.86 %
     - at most 15 %
     - met
   * - wake at 7.3 ns after the edge
     - 34.39 against 34.09 ns, 0.89 %
     - at most 15 %
     - met
   * - wake at 8.3 ns after the edge
     - 33.39 against 33.09 ns, 0.92 %
     - at most 15 %
     - met
   * - wake at 9.3 ns after the edge
     - 32.39 against 32.09 ns, 0.94 %
     - at most 15 %
     - met
   * - worst release phase
     - 0.9 ns in the model
     - after 0.3 ns and at most 1.3 ns, as the transistor sweep
     - met
   * - access at 1.62 V
     - 1.674 against 1.698 ns, 1.4 %
     - at most 15 %
     - met
   * - access at 1.71 V
     - 1.476 against 1.498 ns, 1.4 %
     - at most 15 %
     - met
   * - access at 1.8 V
     - 1.371 against 1.373 ns, 0.15 %
     - at most 15 %
     - met
   * - access at 1.89 V
     - 1.247 against 1.267 ns, 1.6 %
     - at most 15 %
     - met
   * - access at 1.98 V
     - 1.161 against 1.177 ns, 1.4 %
     - at most 15 %
     - met
   * - model sleep current rises with temperature
     - sleep_doubling_c 14.6 C
     - positive, as for leakage
     - met
   * - sleep current at 25 C
     - 0.0003842 against 0.0005902 uA, 34.9 %
     - at most 15 %
     - failed
   * - sleep current at 55 C
     - 0.001597 against 0.001598 uA, 0.0 %
     - at most 15 %
     - met
   * - sleep current at 85 C
     - 0.006641 against 0.006642 uA, 0.0 %
     - at most 15 %
     - met
   * - sleep bench current rises with temperature
     - 0.0005902 < 0.001598 < 0.006642 uA
     - rising at every step
     - met

The transistor runs printed:

.. list-table::
   :header-rows: 1

   * - Bench
     - Where
     - Figures or failure
   * - model
     - fs_hot
     - vdd_v 1.62, temp_c 85, t_wordline_ns 0.8556, t_replica_ns 0.9966, t_kill_ns 0.3142, t_isolate_ns 1.179, t_sense_ns 1.302, i_cell_ua 73.66, bitline_slope_v_per_ns 3.206, c_bitline_ff 22.98, latch_floor_v 0.824, amp_delay_ns 0.1635, amp_tau_ns 0.01833, amp_dv_ref_mv 100, t_output_ns 0.2592, t_inhibit_ns 28.61, t_entry_ns 36.45, setup_ce_ns 0.5451, hold_ce_ns -0.412, setup_we_ns 0.4395, hold_we_ns -0.3002, setup_a_ns 0.431, hold_a_ns -0.3091, setup_d_ns 0.4322, hold_d_ns -0.3093, i_idle_ua 16.42, e_read_pj 3.612, e_write_pj 3.481, i_sleep_ua 0.002454, 19 more in the run log, sleep_temp_c 85
   * - model
     - tt vdd=1.62
     - vdd_v 1.62, temp_c 25, t_wordline_ns 0.8689, t_replica_ns 1, t_kill_ns 0.296, t_isolate_ns 1.167, t_sense_ns 1.298, i_cell_ua 95.03, bitline_slope_v_per_ns 4.69, c_bitline_ff 20.26, latch_floor_v 0.9008, amp_delay_ns 0.1544, amp_tau_ns 0.01427, amp_dv_ref_mv 100, t_output_ns 0.2467, t_inhibit_ns 25.29, t_entry_ns 39.4, setup_ce_ns 0.6774, hold_ce_ns -0.3305, setup_we_ns 0.5414, hold_we_ns -0.2187, setup_a_ns 0.5468, hold_a_ns -0.2187, setup_d_ns 0.5492, hold_d_ns -0.2187, i_idle_ua 12.97, e_read_pj 3.498, e_write_pj 3.301, i_sleep_ua 7.016e-05, 19 more in the run log, sleep_temp_c 25
   * - model
     - tt vdd=1.71
     - vdd_v 1.71, temp_c 25, t_wordline_ns 0.7706, t_replica_ns 0.899, t_kill_ns 0.2833, t_isolate_ns 1.031, t_sense_ns 1.138, i_cell_ua 109.2, bitline_slope_v_per_ns 5.389, c_bitline_ff 20.27, latch_floor_v 0.9233, amp_delay_ns 0.1363, amp_tau_ns 0.01162, amp_dv_ref_mv 100, t_output_ns 0.2238, t_inhibit_ns 23.09, t_entry_ns 33.64, setup_ce_ns 0.5616, hold_ce_ns -0.2687, setup_we_ns 0.4516, hold_we_ns -0.18, setup_a_ns 0.4541, hold_a_ns -0.18, setup_d_ns 0.4562, hold_d_ns -0.18, i_idle_ua 13.71, e_read_pj 3.968, e_write_pj 3.734, i_sleep_ua 0.0001126, 19 more in the run log, sleep_temp_c 25
   * - model
     - tt vdd=1.8
     - vdd_v 1.8, temp_c 25, t_wordline_ns 0.7153, t_replica_ns 0.8104, t_kill_ns 0.2518, t_isolate_ns 0.9466, t_sense_ns 1.056, i_cell_ua 123.7, bitline_slope_v_per_ns 6.114, c_bitline_ff 20.23, latch_floor_v 0.9552, amp_delay_ns 0.1226, amp_tau_ns 0.009664, amp_dv_ref_mv 100, t_output_ns 0.2117, t_inhibit_ns 21.1, t_entry_ns 29.3, setup_ce_ns 0.486, hold_ce_ns -0.2475, setup_we_ns 0.3963, hold_we_ns -0.1618, setup_a_ns 0.396, hold_a_ns -0.1618, setup_d_ns 0.3975, hold_d_ns -0.1619, i_idle_ua 14.49, e_read_pj 4.453, e_write_pj 4.21, i_sleep_ua 0.0001865, 19 more in the run log, sleep_temp_c 25
   * - model
     - tt vdd=1.89
     - vdd_v 1.89, temp_c 25, t_wordline_ns 0.6481, t_replica_ns 0.7387, t_kill_ns 0.2359, t_isolate_ns 0.8618, t_sense_ns 0.9602, i_cell_ua 138.3, bitline_slope_v_per_ns 6.859, c_bitline_ff 20.16, latch_floor_v 0.9897, amp_delay_ns 0.1118, amp_tau_ns 0.008184, amp_dv_ref_mv 100, t_output_ns 0.1916, t_inhibit_ns 20.3, t_entry_ns 25.47, setup_ce_ns 0.4284, hold_ce_ns -0.2251, setup_we_ns 0.3492, hold_we_ns -0.1408, setup_a_ns 0.3579, hold_a_ns -0.1409, setup_d_ns 0.3599, hold_d_ns -0.141, i_idle_ua 15.35, e_read_pj 4.96, e_write_pj 4.7, i_sleep_ua 0.0003044, 19 more in the run log, sleep_temp_c 25
   * - model
     - tt vdd=1.98
     - vdd_v 1.98, temp_c 25, t_wordline_ns 0.5928, t_replica_ns 0.6983, t_kill_ns 0.2305, t_isolate_ns 0.8005, t_sense_ns 0.8886, i_cell_ua 152.9, bitline_slope_v_per_ns 7.622, c_bitline_ff 20.07, latch_floor_v 1.006, amp_delay_ns 0.1031, amp_tau_ns 0.007056, amp_dv_ref_mv 100, t_output_ns 0.1834, t_inhibit_ns 19.18, t_entry_ns 22.61, setup_ce_ns 0.3907, hold_ce_ns -0.1975, setup_we_ns 0.3184, hold_we_ns -0.1229, setup_a_ns 0.3108, hold_a_ns -0.1229, setup_d_ns 0.3122, hold_d_ns -0.123, i_idle_ua 16.23, e_read_pj 5.536, e_write_pj 5.226, i_sleep_ua 0.0004896, 19 more in the run log, sleep_temp_c 25
   * - model
     - ff_hot
     - vdd_v 1.98, temp_c 85, t_wordline_ns 0.5227, t_replica_ns 0.594, t_kill_ns 0.1987, t_isolate_ns 0.701, t_sense_ns 0.7872, i_cell_ua 164.7, bitline_slope_v_per_ns 8.189, c_bitline_ff 20.11, latch_floor_v 0.8634, amp_delay_ns 0.09333, amp_tau_ns 0.006715, amp_dv_ref_mv 100, t_output_ns 0.1701, t_inhibit_ns 22.99, t_entry_ns 21.03, setup_ce_ns 0.335, hold_ce_ns -0.1807, setup_we_ns 0.2645, hold_we_ns -0.1197, setup_a_ns 0.2588, hold_a_ns -0.1233, setup_d_ns 0.2597, hold_d_ns -0.1234, i_idle_ua 28.04, e_read_pj 5.784, e_write_pj 5.53, i_sleep_ua 0.006641, 19 more in the run log, sleep_temp_c 85
   * - sleep
     - ff_hot temp=85.0
     - settle_vvss_mv_per_ms 0.004174, settle_vddp_mv_per_ms 3.772e-06, i_sleep_clocked_ua 0.004148, i_sleep_stopped_ua 0.006642, vvss_sleep_mv 136.4, i_sleep_ua 0.006642
   * - sleep
     - ff_hot temp=55.0
     - settle_vvss_mv_per_ms 0.0004437, settle_vddp_mv_per_ms 1.413e-06, i_sleep_clocked_ua -0.00125, i_sleep_stopped_ua 0.001598, vvss_sleep_mv 133, i_sleep_ua 0.001598
   * - sleep
     - ff_hot temp=25.0
     - settle_vvss_mv_per_ms 0.002601, settle_vddp_mv_per_ms 1.051e-06, i_sleep_clocked_ua -0.002743, i_sleep_stopped_ua 0.0005902, vvss_sleep_mv 146.3, i_sleep_ua 0.0005902

The rows that signoff judged:

.. list-table::
   :header-rows: 1

   * - Row
     - Status
     - Figure
   * - model_agreement
     - met on the schematic
     - 1.30392 % (at most 15) at fs_hot
   * - model_wake_agreement
     - met on the schematic
     - 0.284472 % (at most 15) at fs_hot
   * - model_agreement
     - met on the schematic
     - 1.58225 % (at most 15) at tt vdd=1.89; 5 values from 0.1678 to 1.5822
   * - model_wake_agreement
     - met on the schematic
     - 0.445281 % (at most 15) at tt vdd=1.62; 5 values from 0.3559 to 0.44528
   * - model_agreement
     - met on the schematic
     - 1.71436 % (at most 15) at ff_hot
   * - model_wake_agreement
     - met on the schematic
     - 0.347178 % (at most 15) at ff_hot
   * - sleep_current
     - met on the schematic
     - 0.006642 uA (at most 1.5) at ff_hot temp=85.0
   * - sleep_current_stretch
     - met on the schematic
     - 0.006642 uA (at most 0.5) at ff_hot temp=85.0
   * - sleep_floor
     - met on the schematic
     - 0.006642 uA (at most 0.05) at ff_hot temp=85.0
   * - sleep_current
     - met on the schematic
     - 0.001598 uA (at most 1.5) at ff_hot temp=55.0
   * - sleep_current_stretch
     - met on the schematic
     - 0.001598 uA (at most 0.5) at ff_hot temp=55.0
   * - sleep_floor
     - met on the schematic
     - 0.001598 uA (at most 0.05) at ff_hot temp=55.0
   * - sleep_current
     - not measured
     - i_sleep_ua is 0.0005902 against at most 1.5 uA, so it seems not to be printed in uA; if it is right, give the [[bench]] as_printed = ["i_sleep_ua"]
   * - sleep_current_stretch
     - met on the schematic
     - 0.0005902 uA (at most 0.5) at ff_hot temp=25.0
   * - sleep_floor
     - met on the schematic
     - 0.0005902 uA (at most 0.05) at ff_hot temp=25.0

Run
---

The record was written at commit 3127653 by ``make model-records``. The transistor runs were made by:

* ``signoff sim signoff/bigkeep16.toml model --corner fs_hot --out build/signoff/model_records.fs_hot``, at commit 71abf12
* ``signoff sim signoff/bigkeep16.toml model --corner tt --at vdd=1.62,1.71,1.8,1.89,1.98 --out build/signoff/model_records.supply``, at commit 71abf12
* ``signoff sim signoff/bigkeep16.toml model --corner ff_hot --out build/signoff/model_records.ff_hot``, at commit 71abf12
* ``signoff sim signoff/bigkeep16.toml sleep --corner ff_hot --at temp=85 --out build/signoff/model_records.sleep_85``, at commit 71abf12
* ``signoff sim signoff/bigkeep16.toml sleep --corner ff_hot --at temp=55 --out build/signoff/model_records.sleep_55``, at commit 71abf12
* ``signoff sim signoff/bigkeep16.toml sleep --corner ff_hot --at temp=25 --out build/signoff/model_records.sleep_25``, at commit 71abf12

Every curve comes from the timed model in Icarus on the block figures of those
runs. The transistor figures are the model bench's access times and sleep
currents, the sleep bench's currents and, for the wake, the table of the record Wake release phase,
whose own run is named there. Each transistor run simulates the extracted column
with the schematics of the other blocks.
