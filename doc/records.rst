Records outside CI
==================

Some checks take too long for CI. Each one is a make target that reruns its
simulations with ``signoff sim`` and writes its figures into doc/, failures
too, with the commit and the commands that made them. A target goes on when a
run fails, so that the failure is written down, and exits non-zero at the end.
You can set ``CORES`` (2 by default) for the targets that run samples or
several corners. The CPU times below are estimates from the bench CPU times
in the README, except where a run is named.

.. list-table::
   :header-rows: 1

   * - Target
     - What it runs
     - Record
     - CPU time in full
   * - ``make mismatch-vth``
     - The six bit-cell devices in one testbench, 200 mismatch samples at tt
     - mismatch_vth.rst
     - 1.3 min (measured)
   * - ``make crossings``
     - read, sa_offset (40 samples), read_disturb, write_margin and sleep at
       four crossing corners, wake at six
     - crossings.rst
     - about 120 min
   * - ``make read-mismatch``
     - read with 20 samples and sa_offset with 40 samples at sf_cold
     - read_mismatch.rst
     - about 30 min
   * - ``make wake-phase``
     - wake with the SLEEP release at ten phases, 1 ns apart, at fs_hot, in
       three parts side by side (WAKE_PARTS)
     - wake_phase.rst
     - 68 min, 27 min of wall time on three cores (measured at commit
       36c316f)
   * - ``make sleep-phase``
     - SLEEP at six phases of a read (fs_hot) and of a write (sf_cold), each
       with a 40 us sleep and all 16 words read back, in three parts each
       (SLEEP_PARTS)
     - sleep_phase.rst
     - about 150 min; the read sweep took 77 min, 27 min of wall time on
       three cores beside the write sweep and two other runs (commit
       d3b89d0), and the write sweep 107 min, 18 min of wall time on six cores, one
       phase each (commit b10eace)
   * - ``make flip-rerun``
     - wake at sf_cold without the solver guide, every cell's state compared
       with its state at the start of the run, with the bench's settings
       (FLIP_MODE=0), a 0.1 ns step limit (1) or reltol 1e-4 (2)
     - doc/failures.rst (cells flipped by long solver steps), by hand
     - 8 min (mode 0), 14 min (mode 1), 7 min (mode 2) of wall time,
       measured at commit 90d3de1
   * - ``make model-records``
     - model at fs_hot and at tt from 1.62 to 1.98 V (MODEL_SUPPLIES), beside
       sleep at ff_hot at 25 and 55 C (SLEEP_FIT_TEMPS), then the timed model in
       Icarus over the release phase, the supply and the temperature
     - model_records.rst
     - 25 min, 15 min of wall time on two cores (measured for the runs at
       commit fab91e5); 18 min of wall time at commit 673b211
   * - ``make retention-margin``
     - sleep at tt, ss_cold, ff_hot, sf_cold and fs_hot (RETENTION_CORNERS),
       CORES side by side, then the hold margin of the retention 3-sigma cell
       at each corner's VDD and settled VVSS
     - retention_margin.rst
     - about 20 min of wall time on two cores at commit 71abf12 (five sleep
       runs of about 6 min and five hold margin runs of 11 s)
   * - ``make sleep-parts``
     - the sleeping macro at every corner (SLEEP_PARTS_CORNERS) from its DC
       solution, with each block's VDD and each power device's rail through a
       0 V source, CORES side by side
     - sleep_parts.rst
     - about 12 min of wall time on two cores at commit 47e1725

The crossing corners are defined in corners/crossings.toml, which includes the
main configuration, so every row of a bench holds at those corners as it does
at the main ones. The records configuration (corners/records.toml) adds the
threshold bench and the phase sweeps to the main configuration. CI runs only
the configurations in signoff/, so neither of these is part of it.

Corner choices
--------------

The bitline differential is smallest at sf_cold (329 mV against at least
407 mV at the other main corners in the README's run), so the read path with
mismatch runs there. The wake delays are timed by a long-channel NMOS, and
the wake is slowest at fs_hot, so the release sweep runs there. SLEEP into a
write runs at sf_cold, where the slow NMOS write pair and access devices work
against fast PMOS pull-ups, so the cell flips last. SLEEP into a read runs at
fs_hot, where the fast access device pulls the low node towards the
precharged bitline while the slow pull-up restores the high node. Note that
the write corner was chosen by this argument alone, and no run compared the
write time at sf_cold with the one at ss_cold.

Short trials
------------

You can run any target on fewer corners, samples or phases, for example
``make crossings CROSSING_BENCHES=read CROSSING_CORNERS=ff_hot_lv
WAKE_CROSSINGS=``, ``make read-mismatch READ_SAMPLES=2 OFFSET_SAMPLES=2``,
``make wake-phase WAKE_PHASES=2``, ``make sleep-phase SLEEP_PHASES=1`` or
``make model-records MODEL_SUPPLIES=1.8`` or ``make retention-margin
RETENTION_CORNERS=ff_hot``. ``make model-records MODEL_RUNS=``
writes the model record again from the saved logs and run folders without
simulating.
A trial overwrites the record, so do not commit it as the full record.
