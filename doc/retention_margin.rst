Retention margin
================

In sleep every cell holds its data between VDD and the virtual ground VVSS,
which settles where the diode clamp sinks what the array leaks. This record
takes the settled VVSS of each corner from the sleep bench and measures the
hold static noise margin of the retention 3-sigma cell (bitcell_hold3s in
benches/bitcell_3sigma.sp) between that corner's VDD and VVSS, with the
wordline and both bitlines at VSS. The margin is the noise on both inverter
inputs at which the cell flips, ramped at 10 mV/us. The 3-sigma cell is shifted
to weaken q low, and the bench also holds it with q high and holds a cell
without shifts with q low.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Settled VVSS (mV)
     - Cell supply (V)
     - 3-sigma cell, q low (mV)
     - 3-sigma cell, q high (mV)
     - Cell without shifts (mV)
   * - tt
     - 1.8
     - 132.1
     - 1.668
     - 606.1
     - 660.1
     - 656.3
   * - ss_cold
     - 1.62
     - 212.4
     - 1.408
     - 531.2
     - 584
     - 580.5
   * - ff_hot
     - 1.98
     - 136.4
     - 1.844
     - 618.1
     - 676.7
     - 670.3
   * - sf_cold
     - 1.62
     - 162
     - 1.458
     - 452.7
     - 503.7
     - 500.5
   * - fs_hot
     - 1.62
     - 138
     - 1.482
     - 599.9
     - 654.4
     - 639

The least hold margin of the 3-sigma cell is 452.7 mV, at sf_cold.

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Where
     - Figures or failure
   * - sleep
     - tt
     - settle_vvss_mv_per_ms 0.002035, settle_vddp_mv_per_ms 8.369e-07, i_sleep_clocked_ua 0.003904, i_sleep_stopped_ua 0.0001865, vvss_sleep_mv 132.1, i_sleep_ua 0.003904
   * - hold_margin
     - tt vvss_sleep=0.1321
     - hold_vdd_v 1.8, hold_vvss_v 0.1321, hold_margin_low_mv 606.1, hold_margin_high_mv 660.1, hold_margin_nominal_mv 656.3, hold_margin_mv 606.1
   * - sleep
     - ss_cold
     - settle_vvss_mv_per_ms 0.009683, settle_vddp_mv_per_ms 1.372e-06, i_sleep_clocked_ua 9.298e-05, i_sleep_stopped_ua 2.261e-05, vvss_sleep_mv 212.4, i_sleep_ua 9.298e-05
   * - hold_margin
     - ss_cold vvss_sleep=0.2124
     - hold_vdd_v 1.62, hold_vvss_v 0.2124, hold_margin_low_mv 531.2, hold_margin_high_mv 584, hold_margin_nominal_mv 580.5, hold_margin_mv 531.2
   * - sleep
     - ff_hot
     - settle_vvss_mv_per_ms 0.004174, settle_vddp_mv_per_ms 3.772e-06, i_sleep_clocked_ua 0.004148, i_sleep_stopped_ua 0.006642, vvss_sleep_mv 136.4, i_sleep_ua 0.006642
   * - hold_margin
     - ff_hot vvss_sleep=0.1364
     - hold_vdd_v 1.98, hold_vvss_v 0.1364, hold_margin_low_mv 618.1, hold_margin_high_mv 676.7, hold_margin_nominal_mv 670.3, hold_margin_mv 618.1
   * - sleep
     - sf_cold
     - settle_vvss_mv_per_ms 0.0007854, settle_vddp_mv_per_ms 1.554e-06, i_sleep_clocked_ua 0.003891, i_sleep_stopped_ua 3.134e-05, vvss_sleep_mv 162, i_sleep_ua 0.003891
   * - hold_margin
     - sf_cold vvss_sleep=0.162
     - hold_vdd_v 1.62, hold_vvss_v 0.162, hold_margin_low_mv 452.7, hold_margin_high_mv 503.7, hold_margin_nominal_mv 500.5, hold_margin_mv 452.7
   * - sleep
     - fs_hot
     - settle_vvss_mv_per_ms 0.0006739, settle_vddp_mv_per_ms 3.268e-06, i_sleep_clocked_ua 0.004543, i_sleep_stopped_ua 0.002455, vvss_sleep_mv 138, i_sleep_ua 0.004543
   * - hold_margin
     - fs_hot vvss_sleep=0.138
     - hold_vdd_v 1.62, hold_vvss_v 0.138, hold_margin_low_mv 599.9, hold_margin_high_mv 654.4, hold_margin_nominal_mv 639, hold_margin_mv 599.9

The rows that signoff judged:

.. list-table::
   :header-rows: 1

   * - Row
     - Status
     - Figure
   * - sleep_current
     - met on the schematic
     - 0.003904 uA (at most 1.5) at tt
   * - sleep_current_stretch
     - met on the schematic
     - 0.003904 uA (at most 0.5) at tt
   * - sleep_floor
     - met on the schematic
     - 0.003904 uA (at most 0.05) at tt
   * - sleep_current
     - not measured
     - i_sleep_ua is 9.298e-05 against at most 1.5 uA, so it seems not to be printed in uA; if it is right, give the [[bench]] as_printed = ["i_sleep_ua"]
   * - sleep_current_stretch
     - not measured
     - i_sleep_ua is 9.298e-05 against at most 0.5 uA, so it seems not to be printed in uA; if it is right, give the [[bench]] as_printed = ["i_sleep_ua"]
   * - sleep_floor
     - met on the schematic
     - 9.298e-05 uA (at most 0.05) at ss_cold
   * - sleep_current
     - met on the schematic
     - 0.006642 uA (at most 1.5) at ff_hot
   * - sleep_current_stretch
     - met on the schematic
     - 0.006642 uA (at most 0.5) at ff_hot
   * - sleep_floor
     - met on the schematic
     - 0.006642 uA (at most 0.05) at ff_hot
   * - sleep_current
     - met on the schematic
     - 0.003891 uA (at most 1.5) at sf_cold
   * - sleep_current_stretch
     - met on the schematic
     - 0.003891 uA (at most 0.5) at sf_cold
   * - sleep_floor
     - met on the schematic
     - 0.003891 uA (at most 0.05) at sf_cold
   * - sleep_current
     - met on the schematic
     - 0.004543 uA (at most 1.5) at fs_hot
   * - sleep_current_stretch
     - met on the schematic
     - 0.004543 uA (at most 0.5) at fs_hot
   * - sleep_floor
     - met on the schematic
     - 0.004543 uA (at most 0.05) at fs_hot

Run
---

Made at commit 71abf12 by ``make retention-margin``, which ran:

* ``signoff sim signoff/bigkeep16.toml sleep --corner tt --out build/signoff/retention.sleep_tt``
* ``signoff sim corners/records.toml hold_margin --corner tt --at vvss_sleep=0.13210 --out build/signoff/retention.hold_tt``
* ``signoff sim signoff/bigkeep16.toml sleep --corner ss_cold --out build/signoff/retention.sleep_ss_cold``
* ``signoff sim corners/records.toml hold_margin --corner ss_cold --at vvss_sleep=0.21240 --out build/signoff/retention.hold_ss_cold``
* ``signoff sim signoff/bigkeep16.toml sleep --corner ff_hot --out build/signoff/retention.sleep_ff_hot``
* ``signoff sim corners/records.toml hold_margin --corner ff_hot --at vvss_sleep=0.13640 --out build/signoff/retention.hold_ff_hot``
* ``signoff sim signoff/bigkeep16.toml sleep --corner sf_cold --out build/signoff/retention.sleep_sf_cold``
* ``signoff sim corners/records.toml hold_margin --corner sf_cold --at vvss_sleep=0.16200 --out build/signoff/retention.hold_sf_cold``
* ``signoff sim signoff/bigkeep16.toml sleep --corner fs_hot --out build/signoff/retention.sleep_fs_hot``
* ``signoff sim corners/records.toml hold_margin --corner fs_hot --at vvss_sleep=0.13800 --out build/signoff/retention.hold_fs_hot``

The sleep runs simulate the extracted column with the other blocks schematic, as CI
does, and the hold margin runs simulate the schematic cell.
