Design review
=============

The plan was reviewed before design work by readers who had only the
requirements and the plan. A second reading added cases R1 to R5, and a
review of the built schematic added R6 to R14, and the mismatch record added
R15. A review of the drawn column, the model and the sequencer added R16 to
R20. Each finding below has its
failing case, its severity, the fix and the run or test that covers it. Status
is done where the fix is built and a bench runs it, and pending where a part
is not built yet. Every figure quoted here is from the schematic unless it
says extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 20 6

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - DR1
     - high
     - SAE fired on every cycle, so Q took the written data in a write and a
       random value in a cycle with CE low.
     - SAE, ISO and the output latch are gated with the latched WE and the
       access phase. WDEN is gated with WE.
     - The function bench checks Q after a write and after a CE-low cycle.
     - done
   * - DR2
     - high
     - A chain timed from CLK raced the wordline at the skewed corners, so the
       amplifier could fire on its offset at fs_hot.
     - The chain starts at the far end of a dummy wordline driven by a copy of
       the enable gate, a row gate and a driver.
     - The read bench prints dv_sae_mv at every corner; the project row
       bl_differential_all holds it at 90 mV or more everywhere.
     - done
   * - DR3
     - medium
     - Isolation and tail shared one net, so the differential read at SAE
       50 % overstated what the latch resolved from.
     - ISO is a chain tap two stages ahead of SAE. dv_sae is the smaller of
       the bitline and latch-node differentials at SAE crossing 25 % of VDD.
     - The read bench measures at that instant; the tests of the read
       measure check that it takes the smallest column.
     - done
   * - DR4
     - medium
     - The wordline fell only after SAE plus the decoder delay, so the low
       bitline swung far past the sensed differential.
     - The wordline-off tap is the dummy wordline itself, ahead of ISO and SAE.
     - The supply bench at tt.
     - done
   * - DR5
     - high
     - SLEEP rising 0.5 ns into a read turned the footer off under an open
       wordline.
     - SLEEP raises the access inhibit at once. The footer and headers turn
       off only after an always-on delay longer than any self-timed wordline
       pulse. The sequencer lowers CE for the edge before SLEEP rises.
     - The function bench raises SLEEP 0.5 ns into a read and 0.9 ns into a
       write. make sleep-phase sweeps SLEEP over reads and writes at six
       phases; no phase lost a bit, and every interrupted write completed
       (doc/sleep_phase.rst). The sequencer testbench sends sleep requests in
       every phase of an access.
     - done
   * - DR6
     - high
     - Q could already show the retained word, and one release phase hid up to
       one period.
     - Before sleep the wake bench reads the inverse word, and t_wake runs to
       the first read that returns the retained word.
     - The wake bench times the release whose inhibit ends 0.15 ns after a
       rising edge (R5). make wake-phase sweeps the release over a period in
       1 ns steps.
     - done (sweep at commit 36c316f, fs_hot: the longest wake, 40.09 ns,
       came where the inhibit ended 0.13 ns after an edge, against 39.09 ns
       where it ended 1.2 ns after, so CI moved its target from 1 ns to
       0.15 ns after the edge)
   * - DR7
     - medium
     - The ready count came from a model wake time that nothing compared
       with transistors.
     - The model's wake window ends a CE set-up time after the end of the
       inhibit, characterised at the same corner, and it returns X for an
       early read and drops an early write.
     - The row model_wake_agreement compares the model's wake time with the
       transistor macro's at every corner. The sequencer testbench checks that
       no access reaches the macro before ready.
     - done
   * - DR8
     - medium
     - The sleep budget assumed a threefold cut of array leakage and missed
       the pull-up and header leakage.
     - Off currents were measured before sizing (README). The cell pull-up
       is 0.35 um long, the header is high-threshold, and VVSS is held by a
       small bias and a diode clamp.
     - The sleep bench at ff_hot.
     - done
   * - DR9
     - high
     - A long macro bench could take 20 to 40 minutes a corner.
     - Short macro benches, sleep settled with the clock stopped, and every
       bench timed at tt (README).
     - The README lists the CPU time of each bench.
     - done
   * - DR10
     - medium
     - Planted faults rerun their rows at every corner.
     - The circuit faults aim at sleep_current and bl_differential, rows of
       one corner, the logic fault at the logic bench, and the layout fault at
       the column's own configuration.
     - The faults check of the sign-off run.
     - done
   * - DR11
     - medium
     - Sigma from the bare Pelgrom coefficient understates small nfet_01v8
       devices by two to four times.
     - Sigma of each cell device from the kit's delvto expression with its
       size factors. The amplifier pair is nfet_01v8_lvt, 1 um2 a side.
     - The 3-sigma cell's comments, the sa_offset row.
     - done
   * - DR12
     - medium
     - The supply budget left out about 60 uA of read swing, enable loads and
       the write data path.
     - Read-qualified SAE, an early wordline fall, a half-size dummy path and
       lighter write gating.
     - The supply bench at tt.
     - done
   * - R1
     - high
     - A write took the read's short wordline pulse or, held to CLK fall,
       collided with precharge while the wordline closed.
     - A write ends on its own later tap: the wordline falls six loaded stages
       after the SAE tap, WDEN three stages later, and precharge only at CLK
       fall.
     - The write_margin bench uses the product timing block. The project row
       write_3sigma_corner writes the 3-sigma cell at every corner supply.
     - done
   * - R2
     - high
     - SLEEP rising during a write cut it short and could leave a mixed word.
     - The inhibit blocks only the CE latch input, so a latched access runs to
       its self-timed end. Power goes down only after the entry delay.
     - The function bench raises SLEEP 0.9 ns into a write of an inverted
       word and reads it and its neighbours after wake.
     - done
   * - R3
     - high
     - Wake and function rows could pass at cold corners without the macro
       ever really sleeping, because VVSS and VDDP moved only a few millivolts
       in the sleep the bench allowed.
     - VDDP is pulled to VSS in sleep, and a 70 to 170 nA bias sets VVSS at
       0.29 to 0.44 V within microseconds at every corner. The function,
       sleep and wake benches fail a run whose rails still move faster than
       100 mV per ms at the end of the sleep.
     - The settle check of the macro benches and its tests.
     - done
   * - R4
     - medium
     - A ready count of worst wake time plus one cycle can exceed ten cycles.
     - The sequencer counts N = 3 rising edges from its own SLEEP fall to
       ready, so the first access reaches the macro at the fourth edge, 40 ns
       after SLEEP falls. The latest end of the inhibit over every corner and
       crossing run is 33.3 ns (ss, 1.62 V, 85 C, commit f48c392). With at
       most 1 ns from the sequencer's clock edge to the SLEEP pin and a CE
       set-up of at most 1.1 ns (1.06 ns at ss_cold), the first edge that can
       take an access comes 35.4 ns after the sequencer's edge, which the
       fourth edge covers and the third (30 ns) does not. The model's wake
       window ends a CE set-up time after the inhibit ends at that corner.
     - The sequencer testbench in Icarus around the model, with the model's
       inhibit set to 33.4 ns, fails unless every first read after a wake
       request is correct within ten cycles (six measured). The planted fault
       with a count of two is caught by it.
     - done
   * - R5
     - medium
     - Releases just before and after an edge do not bound the wake time.
     - The wake bench times the inhibit on a short sleep of 1 us, pauses
       there, and moves the release of the settled sleep that follows so
       that its inhibit ends 0.15 ns after a rising edge. It fails if the two
       inhibits differ by more than 0.5 ns.
     - The wake bench at every corner.
     - done
   * - R6
     - medium
     - Every read swung all sixteen bitline pairs almost rail to rail (BLB of
       column 0 fell from 1.62 V to 0.08 V at ss_cold), because the wordline
       stayed up for the five gates of a kill path that started at the dummy
       wordline. The supply current at tt was 288 uA against 300 uA.
     - The read kill starts at the dummy enable, two gates earlier, and a
       read leaves the loaded write-end chain still. The wordline pulse fell
       from 0.59 to 0.35 ns at ss_cold and the swing from 1.54 to 0.80 V.
     - The read bench at every corner (bl_differential_all), the supply bench
       at tt.
     - done (pulse); the supply current stays at 284 uA at tt with the
       extracted column, over the 270 uA goal, unmet after three attempts
       (row supply_current_margin, and Design failures, Supply current over
       the margin with the extracted column)
   * - R7
     - low
     - The read-disturb scan stopped at 1.00 V with the data kept, so its
       figure was a bound.
     - PRE_N leads the wordline by 2 ns, because below about 1.2 V the
       bench's kit buffer had not released the precharge when the wordline
       rose. The scan goes on down until the 3-sigma cell loses its data or
       PRE_N is under 80 % of the supply as the wordline starts. No step lost
       the data, and the scans ended at that floor, 0.68 V (ff_hot) to
       1.08 V (sf_cold), so the figures are still bounds.
     - read_disturb at every corner.
     - done
   * - R8
     - medium
     - No bench brought the macro up from VDD at 0 V. With SLEEP high during
       a 1 us ramp, VDDP rose to 1.14 V at tt, because the entry delay's ramp
       node, half of whose capacitance went to VSS, lagged VDD and left the
       headers on.
     - All of the delay capacitance goes to VDD, so the delays power up in
       the sleep state and the macro starts inhibited.
     - The power-up bench at every corner (powerup_function,
       powerup_periphery_off, powerup_wordlines_off).
     - done (clean-clone run of a81d0ca: no wrong bit, VDDP at most
       0.124 V and wordlines at most 0.081 V at every corner)
   * - R9
     - medium
     - Cells flipped at the sleep-entry delay and the flips were put down to
       long solver steps without a run that showed it.
     - Reruns without the guide: wake at sf_cold with reltol 1e-4 and a
       0.5 ns step limit, with the default options and with the sparse
       solver, sleep at tt and function at fs_hot with the default options.
       No cell flipped in any of them (failure notes). Without the guide the
       short sleep of the wake bench later stalled the solver, so the guide
       stays. With the extracted column and without device bypass, the wake
       bench without the guide lost 160 cells at sf_cold after 166 changed
       state in one 0.72 ns step after the short sleep's release, and kept them all with a 0.1 ns step
       limit or reltol 1e-4. With bypass it kept every cell at all three
       settings.
     - make flip-rerun (FLIP_MODE 0, 1 and 2) at commit 90d3de1.
     - done
   * - R10
     - high
     - With CLK held high through the wake, the CE latch powered up closed in
       a random state and nothing cleared it, so an access could start with
       no clock edge.
     - hold clears the CE latch through a PMOS on its storage node, so an
       access needs a clock low phase after the inhibit.
     - The function bench wakes its second sleep with CLK held high from 1 ns
       before the release to 74 ns after it, then reads all sixteen words.
     - done (clean-clone run of a81d0ca: no wrong bit at any corner)
   * - R11
     - medium
     - Q showed the output latch's power-up state after wake.
     - hold pulls the output latch low, so Q is low from sleep until the first
       read. The wake bench's 3-sigma cell is mirrored, so its weak state
       stores a 1 and its bit changes at the first correct read.
     - The function, sleep and power-up benches check Q low every 10 ns from
       the release to the first read. The wake bench fails if the 3-sigma
       cell's bit does not change at the first correct read.
     - done (clean-clone run of a81d0ca)
   * - R12
     - medium
     - The wake delays were never run slow and hot.
     - ss and sf at 1.62 V and 85 C join the wake crossings.
     - The crossing runs (make crossings). At commit f48c392 the inhibit
       ended 33.3 ns and the first correct read came 44.2 ns after SLEEP fell
       at ss_hot, the latest of all runs, against 28.9 and 39.5 ns at fs_hot.
       The crossings with the passives against the transistors
       (ss_cold_rclow, ff_hot_rchigh) printed the same figures as ss_cold and
       ff_hot. The res and cap corner sets only the kit's resistor and
       capacitor devices, of which the macro has none. Its wire capacitance,
       estimated in the schematic and extracted by Magic in the column, has no
       corner in the kit, so these crossings cover the transistors alone.
     - done
   * - R13
     - medium
     - The ready count and the model's write window were tied to the whole
       wake time rather than to the end of the inhibit.
     - N is counted from the sequencer's own SLEEP fall, and the model's wake
       window ends where the inhibit ends.
     - The logic bench, and the row model_wake_agreement of the model bench,
       which compares the model's wake time with the transistor macro's on
       the same pins at every corner (0.2 to 0.5 % apart, commit fab91e5).
     - done
   * - R14
     - high
     - With every input changing at the rising edge at its source, reads
       returned the next cycle's word at fs_hot and sf_cold, because each
       input latch closes three inverters and 60 fF after CLK while its data
       passed one inverter.
     - Two current-starved inverters in each latch's input path hold new data
       back until the latch has closed, spending set-up time.
     - Every input of the function bench changes at the rising edge at its
       source. The input_timing bench measures set-up and hold of CE, WE, A
       and D at the pins at every corner, and the rows hold_ce, hold_we,
       hold_a and hold_d hold each hold time at 0 ps or less.
     - done (clean-clone run of a81d0ca: hold -135 to -460 ps, set-up 306
       to 1064 ps over the classes and corners)
   * - R15
     - high
     - In the read bench at sf_cold with 20 mismatch samples (make
       read-mismatch at commit f48c392, extracted column), the least
       differential at SAE over the 16 columns and three reads of each sample
       was 52.9 mV, against 178.8 mV without mismatch. Read from the raw files
       of that run, the bitline differentials of one read differed by up to
       4.4 times over the columns, the mean of a read over the columns moved
       from 102 to 534 mV between rows and samples, the least bitline
       differential was 57.9 mV, and SAE fired 1.06 to 1.12 ns after CLK in
       every sample. The spread therefore comes from the
       cells and from the wordline of each row, not from the sense timing.
       A rerun of the nominal run and two samples by hand, on a copy of
       commit 5f92f8d (with device bypass) whose read bench also saved WL0
       and WL15, showed a runt read wordline at sf_cold: a
       peak of 1.03 to 1.09 V against 1.62 V, about 0.13 ns wide at half
       supply, and in sample 2 a WL0 peak of 0.92 V with a third of the
       nominal differential. The short read pulse of R6 leaves the
       differential steep in the wordline driver's mismatch. A driver
       pull-up of 2 um instead of 3 um (the planted fault) dropped the
       differential at ss_cold from 328 to 61.5 mV without mismatch.
     - The read wordline rises to the full supply and a replica bitline ends
       it: eight replica cells on the dummy wordline discharge a bitline
       loaded like a real one, a NOR detector on it ends the wordline enable,
       and a second detector starts the chain to ISO and SAE. The wordline
       peaks at 97.6 to 100.3 % of VDDP (project row wordline_full). The
       model's read path follows the new timing.
     - make read-mismatch at commit 95b4835 (sf_cold, 20 samples, extracted
       columns): the least differential at SAE is 401.3 mV, 63.7 offset
       sigmas, against 52.9 mV before, and the mean of a read over the
       columns stays within 434.2 to 470.6 mV, against 102 to 534 mV. The
       read-current 3-sigma cell's 432.4 mV without mismatch does not bound
       that least sample, because the differential at SAE is now set by how
       far each amplifier node follows its bitline through the isolation
       PMOS, whose own mismatch spreads it, while the cell only sets how far
       the bitline moves.
     - done
   * - R16
     - high
     - A write left ISO low, so the amplifier stayed on the bitlines while the
       write pair pulled one of them to VSS. The isolation PMOS passes a low
       only down to its threshold, so sab sat at 0.77 to 0.94 V for the whole
       clock-high phase of every write and all sixteen sense-output inverters
       were half on (supply bench at tt, 284.0 uA, extracted column).
     - ISO is now the OR of the read term (chain2 in a read) and a write
       term (the access phase in a write), made by a NAND2 driver from two
       NAND2 gates, so the amplifier stays isolated through every write and
       reconnects to the precharging bitlines when CLK falls. The project row supply_current_margin tightens to 240 uA.
     - The supply bench at tt (236.9 uA at commit dc75485, extracted column,
       with the full-swing read of R15). The model's e_write_pj / VDD^2
       spans 1.20 to 1.47 pJ/V^2 over the corners, against 1.27 to 2.19
       before.
     - done
   * - R17
     - high
     - No bench read a cell that is weak in read current. The wake bench's
       3-sigma cell, built for the worst read noise margin, has its access
       device 91.6 mV stronger than nominal, so it reads faster than a
       nominal cell.
     - A read-current 3-sigma cell (bitcell_current3s: access_t 132 mV and
       down_t 7.5 mV weaker, from the sensitivity of the read current) is
       the accessed cell of column 0 in the read bench, with the other
       fifteen cells of its column holding the opposite data, and the
       timed cell of the wake bench. read3s stays in the read-disturb bench.
     - The read bench prints dv_weak_mv, and the project row read_weak_cell
       holds it at 90 mV or more at every corner. The wake bench times the
       bit of that cell.
     - done
   * - R18
     - medium
     - The model's sleep current is one stated figure whose temperature term
       cancels, it is billed from SLEEP's rise rather than from the end of
       the entry delay, and no wake charge is billed.
     - The model bench takes the sleep current of the macro at the corner's
       temperature and 30 C nearer the middle of the range, from the DC
       solution of the sleeping macro solved twice in one run, and fits its
       doubling interval. The model bills the idle current until the entry
       delay has cut the periphery, the sleep current after it, and a wake
       charge taken from the macro's wake out of that settled sleep, which
       the bench prints beside the model's own bill.
     - Model bench at tt and ss_cold (commit 71abf12): 0.187 nA at 25 C
       doubling every 28 C, 0.023 nA at ss_cold, wake charge 5.81 and
       5.14 pC, model bill within 0.03 %. `make model-records` against the
       sleep bench at ff at 25, 55 and 85 C (doc/model_records.rst): within
       0.1 % at 55 and 85 C, 35 % under at 25 C (failed check, recorded). The
       clean-clone CI runs of 3719f67 and 136f05b gave the same model figures at every
       corner (README).
     - done
   * - R19
     - medium
     - The sleep current of 0.170 uA at ff_hot is about 95 % retention bias,
       some twenty times the leakage that the bias saves.
     - The bias is removed, and VVSS settles where the diode clamp sinks what
       the array leaks. The sleep, wake and model benches start asleep at the
       DC solution of the sleeping macro with each cell's high node held; the
       function bench presets its floating nets to that solution in each
       sleep. A project row holds the sleep current at ff_hot to 0.05 uA. A
       retention 3-sigma cell, from the sensitivity of the hold margin in
       sleep, holds bit 1 of the word that the wake bench reads back.
     - The clean-clone CI run of 136f05b: 0.0066 uA at ff_hot against the
       0.05 uA row, and the retained word, with the retention cell's bit, read
       back after the wake at every corner. `make sleep-parts`
       (doc/sleep_parts.rst): VVSS 132 to 212 mV, 22 pA at ss_cold.
       `make retention-margin` (doc/retention_margin.rst): least hold margin
       of the retention 3-sigma cell 452.7 mV, at sf_cold.
     - done
   * - R20
     - medium
     - A clean-clone .ci/run of 95136d5 on another machine took 32:42 and
       197.5 CPU-minutes against the 161.8 that the project had recorded, so
       a 2-core machine would need about 100 of CI's 120 minutes.
     - The offset and input-timing searches take fewer runs, the power-up
       bench starts at 0 V by initial conditions, the solver guide takes
       fewer points, the variant benches run on KLU, and the read and wake
       benches store the words that they read. The function and wake rows
       stay two benches, because the sign-off tool names each figure by its
       bench and shares no results between benches.
     - The clean-clone run of aa2455d: 30.6 minutes and 168.8 CPU-minutes on
       this machine, on which the decks of 95136d5 took 12 to 40 % longer
       than the recorded table. With the sleep floor, the runs of 3719f67
       and 136f05b: 30.2 and 26.5 minutes, 174.8 and 155.8 CPU-minutes.
     - pending (ci_budget), unmet after three attempts
   * - R21
     - low
     - The model's set-up margin, taken at tt, was too small: WE at fs_hot
       is 221 ps under the Input timing table (extracted column).
     - Set-up is timed to the Input timing table.
     - Model and Input timing tables.
     - done
