Wake release phase
==================

SLEEP is asynchronous to CLK, so the wake time depends on where in the clock
period SLEEP falls. The sweep moves the release in 1 ns steps from 0.3 ns
after a rising edge across one period. CI times the release whose inhibit
ends 1 ns after a rising edge, so the sweep shows whether that is the worst. It runs
at fs_hot, where the wake is slowest today, because the wake delays are timed
by a long-channel NMOS.

.. list-table::
   :header-rows: 1

   * - Release after the edge (ns)
     - t_inhibit (ns)
     - t_wake (ns)
   * - 0.3
     - 28.72
     - 31.09
   * - 1.3
     - 28.83
     - 40.09
   * - 2.3
     - 28.9
     - 39.09
   * - 3.3
     - 28.75
     - 38.09
   * - 4.3
     - 28.82
     - 37.09
   * - 5.3
     - 28.74
     - 36.09
   * - 6.3
     - 28.82
     - 35.09
   * - 7.3
     - 28.83
     - 34.09
   * - 8.3
     - 28.81
     - 33.09
   * - 9.3
     - 28.8
     - 32.09

At fs_hot the longest wake, 40.09 ns, follows a release 1.3 ns after the rising edge, whose inhibit ends 0.13 ns after a rising edge at the source. CI must time that release.

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Where
     - Figures or failure
   * - wake_sweep
     - fs_hot phase_count=4.0 phase_first=0.0
     - phase0_settle_vvss_mv_per_ms 1.988, phase0_settle_vddp_mv_per_ms 0.005307, release_0_ns 0.3, t_wake_0_ns 31.09, t_inhibit_0_ns 28.72, phase1_settle_vvss_mv_per_ms 1.988, phase1_settle_vddp_mv_per_ms 0.005307, release_1_ns 1.3, t_wake_1_ns 40.09, t_inhibit_1_ns 28.83, phase2_settle_vvss_mv_per_ms 1.988, phase2_settle_vddp_mv_per_ms 0.005307, release_2_ns 2.3, t_wake_2_ns 39.09, t_inhibit_2_ns 28.9, phase3_settle_vvss_mv_per_ms 1.988, phase3_settle_vddp_mv_per_ms 0.005307, release_3_ns 3.3, t_wake_3_ns 38.09, t_inhibit_3_ns 28.75, t_wake_ns 40.09, worst_release_ns 1.3
   * - wake_sweep
     - fs_hot phase_count=3.0 phase_first=4.0
     - phase4_settle_vvss_mv_per_ms 1.988, phase4_settle_vddp_mv_per_ms 0.005307, release_4_ns 4.3, t_wake_4_ns 37.09, t_inhibit_4_ns 28.82, phase5_settle_vvss_mv_per_ms 1.988, phase5_settle_vddp_mv_per_ms 0.005307, release_5_ns 5.3, t_wake_5_ns 36.09, t_inhibit_5_ns 28.74, phase6_settle_vvss_mv_per_ms 1.988, phase6_settle_vddp_mv_per_ms 0.005307, release_6_ns 6.3, t_wake_6_ns 35.09, t_inhibit_6_ns 28.82, t_wake_ns 37.09, worst_release_ns 4.3
   * - wake_sweep
     - fs_hot phase_count=3.0 phase_first=7.0
     - phase7_settle_vvss_mv_per_ms 1.988, phase7_settle_vddp_mv_per_ms 0.005307, release_7_ns 7.3, t_wake_7_ns 34.09, t_inhibit_7_ns 28.83, phase8_settle_vvss_mv_per_ms 1.988, phase8_settle_vddp_mv_per_ms 0.005307, release_8_ns 8.3, t_wake_8_ns 33.09, t_inhibit_8_ns 28.81, phase9_settle_vvss_mv_per_ms 1.988, phase9_settle_vddp_mv_per_ms 0.005307, release_9_ns 9.3, t_wake_9_ns 32.09, t_inhibit_9_ns 28.8, t_wake_ns 34.09, worst_release_ns 7.3

Run
---

Made at commit 36c316f by ``make wake-phase``, which ran:

* ``signoff sim corners/records.toml wake_sweep --corner fs_hot --at phase_first=0 --at phase_count=4 --out build/signoff/records.wake_sweep_0``
* ``signoff sim corners/records.toml wake_sweep --corner fs_hot --at phase_first=4 --at phase_count=3 --out build/signoff/records.wake_sweep_4``
* ``signoff sim corners/records.toml wake_sweep --corner fs_hot --at phase_first=7 --at phase_count=3 --out build/signoff/records.wake_sweep_7``

Every figure is from the schematic (the configured netlists).
