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
     - sleep run: ngspice: exit code -15; see build/signoff/retention.sleep_tt/spec/sleep/tt/run.log
     - 
     - 
     - 
     - 
     - 
   * - ss_cold
     - sleep run: ngspice: exit code -15; see build/signoff/retention.sleep_ss_cold/spec/sleep/ss_cold/run.log
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - sleep run: ngspice: exit code -15; see build/signoff/retention.sleep_ff_hot/spec/sleep/ff_hot/run.log
     - 
     - 
     - 
     - 
     - 
   * - sf_cold
     - sleep run: ngspice: exit code -15; see build/signoff/retention.sleep_sf_cold/spec/sleep/sf_cold/run.log
     - 
     - 
     - 
     - 
     - 
   * - fs_hot
     - sleep run: ngspice: exit code -15; see build/signoff/retention.sleep_fs_hot/spec/sleep/fs_hot/run.log
     - 
     - 
     - 
     - 
     - 

No margin was measured at tt, ss_cold, ff_hot, sf_cold, fs_hot, for the reason in the table.

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Where
     - Figures or failure
   * - sleep
     - tt
     - ngspice: exit code -15; see build/signoff/retention.sleep_tt/spec/sleep/tt/run.log
   * - sleep
     - ss_cold
     - ngspice: exit code -15; see build/signoff/retention.sleep_ss_cold/spec/sleep/ss_cold/run.log
   * - sleep
     - ff_hot
     - ngspice: exit code -15; see build/signoff/retention.sleep_ff_hot/spec/sleep/ff_hot/run.log
   * - sleep
     - sf_cold
     - ngspice: exit code -15; see build/signoff/retention.sleep_sf_cold/spec/sleep/sf_cold/run.log
   * - sleep
     - fs_hot
     - ngspice: exit code -15; see build/signoff/retention.sleep_fs_hot/spec/sleep/fs_hot/run.log

The rows that signoff judged:

.. list-table::
   :header-rows: 1

   * - Row
     - Status
     - Figure
   * - sleep_current
     - not measured
     - 1 of 1 runs gave no value: at tt, ngspice: exit code -15; see build/signoff/retention.sleep_tt/spec/sleep/tt/run.log
   * - sleep_current_stretch
     - not measured
     - 1 of 1 runs gave no value: at tt, ngspice: exit code -15; see build/signoff/retention.sleep_tt/spec/sleep/tt/run.log
   * - sleep_current
     - not measured
     - 1 of 1 runs gave no value: at ss_cold, ngspice: exit code -15; see build/signoff/retention.sleep_ss_cold/spec/sleep/ss_cold/run.log
   * - sleep_current_stretch
     - not measured
     - 1 of 1 runs gave no value: at ss_cold, ngspice: exit code -15; see build/signoff/retention.sleep_ss_cold/spec/sleep/ss_cold/run.log
   * - sleep_current
     - not measured
     - 1 of 1 runs gave no value: at ff_hot, ngspice: exit code -15; see build/signoff/retention.sleep_ff_hot/spec/sleep/ff_hot/run.log
   * - sleep_current_stretch
     - not measured
     - 1 of 1 runs gave no value: at ff_hot, ngspice: exit code -15; see build/signoff/retention.sleep_ff_hot/spec/sleep/ff_hot/run.log
   * - sleep_current
     - not measured
     - 1 of 1 runs gave no value: at sf_cold, ngspice: exit code -15; see build/signoff/retention.sleep_sf_cold/spec/sleep/sf_cold/run.log
   * - sleep_current_stretch
     - not measured
     - 1 of 1 runs gave no value: at sf_cold, ngspice: exit code -15; see build/signoff/retention.sleep_sf_cold/spec/sleep/sf_cold/run.log
   * - sleep_current
     - not measured
     - 1 of 1 runs gave no value: at fs_hot, ngspice: exit code -15; see build/signoff/retention.sleep_fs_hot/spec/sleep/fs_hot/run.log
   * - sleep_current_stretch
     - not measured
     - 1 of 1 runs gave no value: at fs_hot, ngspice: exit code -15; see build/signoff/retention.sleep_fs_hot/spec/sleep/fs_hot/run.log

Run
---

Made at commit 42dd443 by ``make retention-margin``, which ran:

* ``signoff sim signoff/bigkeep16.toml sleep --corner tt --out build/signoff/retention.sleep_tt``
* ``signoff sim signoff/bigkeep16.toml sleep --corner ss_cold --out build/signoff/retention.sleep_ss_cold``
* ``signoff sim signoff/bigkeep16.toml sleep --corner ff_hot --out build/signoff/retention.sleep_ff_hot``
* ``signoff sim signoff/bigkeep16.toml sleep --corner sf_cold --out build/signoff/retention.sleep_sf_cold``
* ``signoff sim signoff/bigkeep16.toml sleep --corner fs_hot --out build/signoff/retention.sleep_fs_hot``

The sleep runs simulate the extracted column with the other blocks schematic, as CI
does, and the hold margin runs simulate the schematic cell.
