SLEEP into an access
====================

SLEEP may rise during an access. These sweeps raise it at several phases after
the rising edge of a read (address 3) and of a write (address 5, inverted
word), let the rails settle for 40 us with the clock stopped, wake the macro
and read back all 16 words. Every word must be kept, and the interrupted
write must either complete or leave its word unchanged. The macro carries the
read 3-sigma cell in word 0.

The write sweep runs at sf_cold, where the slow NMOS write pair and access
devices work against fast PMOS pull-ups, so the cell flips last. The read
sweep runs at fs_hot, where the fast access device pulls the low node
towards the precharged bitline while the slow pull-up restores the high node
as the virtual ground rises.

.. list-table::
   :header-rows: 1

   * - Access
     - Corner
     - SLEEP after the edge (ns)
     - Wrong bits
     - Write
   * - read
     - fs_hot
     - 0.2
     - 0
     - 
   * - read
     - fs_hot
     - 0.5
     - 0
     - 
   * - read
     - fs_hot
     - 0.9
     - 0
     - 
   * - read
     - fs_hot
     - 2
     - 0
     - 
   * - read
     - fs_hot
     - 4
     - 0
     - 
   * - read
     - fs_hot
     - 6
     - 0
     - 
   * - write
     - sf_cold
     - 0.2
     - 0
     - completed
   * - write
     - sf_cold
     - 0.5
     - 0
     - completed
   * - write
     - sf_cold
     - 0.9
     - 0
     - completed
   * - write
     - sf_cold
     - 2
     - 0
     - completed
   * - write
     - sf_cold
     - 4
     - 0
     - completed
   * - write
     - sf_cold
     - 6
     - 0
     - completed

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Where
     - Figures or failure
   * - sleep_read
     - fs_hot phase_count=2.0 phase_first=0.0
     - phase0p2_sleep_vvss_mv_per_ms 0.0001433, phase0p2_sleep_vddp_mv_per_ms 0.001051, wrong_bits_0p2 0, phase0p5_sleep_vvss_mv_per_ms 0.0003451, phase0p5_sleep_vddp_mv_per_ms 0.00104, wrong_bits_0p5 0, wrong_bits 0
   * - sleep_read
     - fs_hot phase_count=2.0 phase_first=2.0
     - phase0p9_sleep_vvss_mv_per_ms 0.0002474, phase0p9_sleep_vddp_mv_per_ms 0.001063, wrong_bits_0p9 0, phase2_sleep_vvss_mv_per_ms 0.0004264, phase2_sleep_vddp_mv_per_ms 0.001045, wrong_bits_2 0, wrong_bits 0
   * - sleep_read
     - fs_hot phase_count=2.0 phase_first=4.0
     - phase4_sleep_vvss_mv_per_ms 3.55e-05, phase4_sleep_vddp_mv_per_ms 0.001058, wrong_bits_4 0, phase6_sleep_vvss_mv_per_ms 0.0003611, phase6_sleep_vddp_mv_per_ms 0.0009843, wrong_bits_6 0, wrong_bits 0
   * - sleep_write
     - sf_cold phase_count=1.0 phase_first=0.0
     - phase0p2_sleep_vvss_mv_per_ms 2.029, phase0p2_sleep_vddp_mv_per_ms 0.04087, write_completed_0p2 1, wrong_bits_0p2 0, wrong_bits 0
   * - sleep_write
     - sf_cold phase_count=1.0 phase_first=1.0
     - phase0p5_sleep_vvss_mv_per_ms 2.034, phase0p5_sleep_vddp_mv_per_ms 0.04093, write_completed_0p5 1, wrong_bits_0p5 0, wrong_bits 0
   * - sleep_write
     - sf_cold phase_count=1.0 phase_first=2.0
     - phase0p9_sleep_vvss_mv_per_ms 2.034, phase0p9_sleep_vddp_mv_per_ms 0.04093, write_completed_0p9 1, wrong_bits_0p9 0, wrong_bits 0
   * - sleep_write
     - sf_cold phase_count=1.0 phase_first=3.0
     - phase2_sleep_vvss_mv_per_ms 2.032, phase2_sleep_vddp_mv_per_ms 0.04091, write_completed_2 1, wrong_bits_2 0, wrong_bits 0
   * - sleep_write
     - sf_cold phase_count=1.0 phase_first=4.0
     - phase4_sleep_vvss_mv_per_ms 2.026, phase4_sleep_vddp_mv_per_ms 0.04081, write_completed_4 1, wrong_bits_4 0, wrong_bits 0
   * - sleep_write
     - sf_cold phase_count=1.0 phase_first=5.0
     - phase6_sleep_vvss_mv_per_ms 2.036, phase6_sleep_vddp_mv_per_ms 0.04097, write_completed_6 1, wrong_bits_6 0, wrong_bits 0

Run
---

Made at commit b10eace by ``make sleep-phase``, which ran:

* ``signoff sim corners/records.toml sleep_read --corner fs_hot --at phase_first=0 --at phase_count=2 --out build/signoff/records.sleep_read_0``
* ``signoff sim corners/records.toml sleep_read --corner fs_hot --at phase_first=2 --at phase_count=2 --out build/signoff/records.sleep_read_2``
* ``signoff sim corners/records.toml sleep_read --corner fs_hot --at phase_first=4 --at phase_count=2 --out build/signoff/records.sleep_read_4``
* ``signoff sim corners/records.toml sleep_write --corner sf_cold --at phase_first=0 --at phase_count=1 --out build/signoff/records.sleep_write_0``
* ``signoff sim corners/records.toml sleep_write --corner sf_cold --at phase_first=1 --at phase_count=1 --out build/signoff/records.sleep_write_1``
* ``signoff sim corners/records.toml sleep_write --corner sf_cold --at phase_first=2 --at phase_count=1 --out build/signoff/records.sleep_write_2``
* ``signoff sim corners/records.toml sleep_write --corner sf_cold --at phase_first=3 --at phase_count=1 --out build/signoff/records.sleep_write_3``
* ``signoff sim corners/records.toml sleep_write --corner sf_cold --at phase_first=4 --at phase_count=1 --out build/signoff/records.sleep_write_4``
* ``signoff sim corners/records.toml sleep_write --corner sf_cold --at phase_first=5 --at phase_count=1 --out build/signoff/records.sleep_write_5``

Every figure is from the schematic (the configured netlists).

The read parts ran at commit d3b89d0 through ``make sleep-phase``. That run's
write parts were stopped to leave the cores to CI, and the six write commands
above were then started by hand at commit b10eace, one phase each. The sleep
benches, their stimulus, the harness and the cells are the same at both
commits.
