# bigkeep16

bigkeep16 is a 16-word by 16-bit synchronous SRAM hard macro for SKY130 with a retention sleep mode. It stores per-lane equalizer settings in an optical-link transceiver whose lanes idle for long stretches. In sleep the array ground floats up to a clamped virtual ground (VVSS) and the periphery supply (VDDP) is cut and pulled to VSS, so every bit is kept at the leakage of the array, some nanoamperes when hot. On wake the first correct read comes within ten clock cycles at 100 MHz.

The macro is hand-written SPICE on the kit's 1.8 V devices: a 16 by 16 array of 6T cells, a three-PMOS precharge and equalize and an NMOS write pair on each column, a static NAND decoder with inverter wordline drivers and always-on wordline clamps, a latch sense amplifier with PMOS isolation on each column, self-timing from a dummy wordline and a replica bitline, and the sleep sequencing with footer, diode clamp and two-step header. One column (sixteen cells, precharge, write pair and sense amplifier) is drawn in Magic from the kit's device generators, and every macro bench simulates its extraction in place of the schematic column.

## Block diagram

```
VDD ──┬─ always-on: cell pull-ups, sleep delays, access inhibit, hold, wordline clamps
      ├─ small header ─┐
      └─ main header ──┴─ VDDP: latches, timing, decoder, drivers, precharge, SA, I/O

CLK ─► clock buffer ─► access phase ─┬─► wlen (NOR3) ─► 16 row gates, drivers ─► read or write wordline
                                     └─► dummy enable ─► dummy row gate, driver ─► dummy wordline
dummy wordline ─► 8 replica cells ─► replica bitline ─┬─► read kill detector ─► wlen off (reads only)
                                                      └─► done detector ─► dummy enable off
                                                            └─► inverter chain: ISO (chain2), SAE (chain4),
                                                                write end (three starved stages), WDEN off
access phase and WE ─► ISO high through every write, so the amplifier stays off the bitlines
A[3:0] ─► address latch ─► predecode ─► 16 NAND3 ─► 16 drivers ─► WL[15:0] (clamp on each)
D[15:0] ─► data latch ─► write gating ─► WBL/WBLB
           16 columns (drawn): 16 cells, precharge, write pair, latch SA ─► output latch ─► Q[15:0]
array VVSS ─► footer (nfet_01v8, 50 um) ∥ diode clamp ─► VSS
SLEEP ─► access inhibit at once ─► entry delay ─► footer, headers off, hold
hold ─► clears the CE latch and the output latch
```

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock, 100 MHz. Every access starts on its rising edge |
| CE | input | Access enable, sampled at the rising edge |
| WE | input | 1 writes D, 0 reads |
| A[3:0] | input | Word address |
| D[15:0] | input | Write data |
| Q[15:0] | output | Read data, valid at most 6 ns after the rising edge of a read. Writes and idle cycles leave Q unchanged. Q is low in sleep and stays low after wake and after power-up until the first read |
| SLEEP | input | 1 enters retention sleep, asynchronous to CLK |
| VDD, VSS | supply | 1.62 to 1.98 V |

CE, WE, A and D may change at the rising edge at the pins, because each input latch delays its data past the latch clock. Their set-up and hold times are in the table below. An access needs a clock low phase after the inhibit ends, so a clock held high through a wake starts no access.

## Results

The datasheet (`doc/datasheet.rst`) gives these figures with the operation of the macro, its timing, the model's figures and the plots.

The figures below come from one run of `.ci/run` (which runs `make check`) on a clean clone of commit 136f05b. Every macro bench simulates the extracted column in place of the column schematic, while the other blocks (timing, replica, decoder, io, power) are schematic with estimated wire loads. The sign-off tool therefore labels these rows schematic, since not every block of the macro is drawn. The read and wake benches place a schematic copy of the column, with the drawn column's wiring loads, as column 0, because it holds the read-current 3-sigma cell, and the wake bench places another as column 1, which holds the retention 3-sigma cell. The binding limits are those of the specification. The corners are tt (1.80 V, 25 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V, 85 C), sf_cold (1.62 V, -40 C) and fs_hot (1.62 V, 85 C).

| Figure | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Read access time, clock to Q (ns) | at most 6 | 1.371 | 2.164 | 1.019 | 1.854 | 1.713 |
| Bitline differential at SAE, drawn columns (mV) | at least 90 | 619 | 502 | 687 | 452 | 567 |
| Bitline differential at SAE, read-current 3-sigma cell (mV) | at least 90 (project) | 585 | 481 | 653 | 433 | 505 |
| Read wordline peak (% of VDDP) | at least 95 (project) | 99.5 | 98.7 | 99.5 | 97.6 | 100.3 |
| Offset sigma (mV), 40 samples | at most 12 | 6.62 | 6.45 | 6.47 | 6.30 | 6.69 |
| Read-disturb VDDmin, 3-sigma cell (V) | at most 1.45 | 0.86 (floor) | 1.06 (floor) | 0.68 (floor) | 1.08 (floor) | 0.84 (floor) |
| Write VDDmin, 3-sigma cell (V), stretch | at most 1.40 | 1.18 | 1.30 | 1.06 | 1.30 | 1.14 |
| 3-sigma write at the corner supply (failed writes) | 0 | 0 | 0 | 0 | 0 | 0 |
| Sleep current (uA) | at most 1.5 (stretch 0.5; project: 0.05) |  |  | 0.0066 |  |  |
| Sleep release to a correct read, read-current and retention 3-sigma cells (ns) | at most 100 | 32.7 | 39.6 | 33.9 | 35.4 | 40.5 |
| End of the access inhibit after SLEEP falls (ns) |  | 21.76 | 27.39 | 22.97 | 23.69 | 28.76 |
| Supply current, alternating inverting checkerboards (uA) | at most 300 (project: 240) | 236.9 |  |  |  |  |
| Function bench, wrong bits | 0 | 0 | 0 | 0 | 0 | 0 |
| Power-up with SLEEP low, wrong bits | 0 | 0 | 0 | 0 | 0 | 0 |
| Power-up with SLEEP high, highest VDDP (V) | at most 0.3 | 0.068 | 0.081 | 0.046 | 0.088 | 0.044 |
| Power-up with SLEEP high, highest wordline (V) | at most 0.3 | 0.064 | 0.079 | 0.058 | 0.081 | 0.059 |

An empty cell is a corner at which the specification states no row. The column's own configuration gives 6.62 mV at tt on the same extracted column (alone). Read-disturb VDDmin is a bound: no step of the scan lost the data at any corner or wordline rise time (50 ps, 250 ps, 1 ns), and every scan ended at its floor, the first step at which the bench's kit buffer no longer raises PRE_N to 80 % of the supply as the wordline starts. Write VDDmin is set by the self-timed wordline, not by the cell. The sleep current is the larger of the means with the clock stopped (0.0066 uA) and running (0.0041 uA, where the charge that the clock edges couple into the pin does not quite cancel in the solver), with ngspice's gmin at 1e-15 S. The wake time runs from SLEEP falling to the first read that returns the retained word. The bench times the release whose inhibit ends 0.15 ns after a rising edge, the worst phase that `make wake-phase` found on the earlier read timing. In this run the inhibit ended 0.03 to 0.19 ns after the edge. The inhibit end is timed on a copy of the power block in the same deck, released first, and the run pauses there to move the macro's release. The sign-off run's own table (`build/signoff/bigkeep16/spec/table.md` after `make check`) is the full record.

### Read timing

The read wordline rises to the full supply and ends once a replica bitline has fallen. The dummy wordline, a half-size copy of the wordline enable, row gate and driver with half a wordline's load, turns on eight replica cells, which discharge a replica bitline loaded like a real one, so it falls about eight times as fast. A NOR detector on the replica bitline, open only in a read, ends the wordline enable, and a second detector starts the inverter chain that raises ISO at its second stage and SAE at its fourth, and ends the dummy wordline. The wordline's length therefore follows the cell current at every corner. The differential at SAE is set by how far each amplifier node follows its bitline through the isolation PMOS before ISO rises, not by the bitline itself, which has moved by more than a volt by then.

In a write, ISO rises with the access phase, so the amplifier stays isolated while the write pair pulls a bitline to VSS. The write end follows the same chain through three current-starved stages. The supply current fell from 284.0 uA (run of 673b211) to 236.9 uA.

### Settled sleeps and the retention 3-sigma cell

Without a bias current, VVSS takes milliseconds to settle at the cold corners, so no bench waits for it. The read, sleep, wake and model benches start asleep at the DC solution of the sleeping macro, where every rail stands where a long sleep leaves it. Each cell's high node is held at VDD by an initial condition while that solution is found, and its low node settles at VVSS. The function bench enters its sleeps inside accesses. It starts asleep in the same way, samples VVSS, the bitlines and the amplifier nodes at t = 0, and holds them at those levels through bench-only sources for 1 us of each sleep, then lets them go for 4 us. The function, sleep and wake benches fail if VVSS or VDDP still moves faster than 100 mV/ms at the end of a sleep, and every bench that starts asleep fails if its DC solution fell back to a transient one.

The wake bench places a retention 3-sigma cell (bitcell_hold3s) in row 0 of column 1, beside the timed read-current cell of column 0. Its threshold shifts follow from the sensitivity of the hold noise margin with the wordline and bitlines low, between 1.8 V and 161 mV, the VVSS of the DC solution of the tt sleep bench at commit fe1922e, before its gmin was lowered (extracted column). q low is its weak state, and bit 1 of the retained word 0x5555 stores it there. Every read after the wake must return the word, so the wake row proves retention on that cell and the read on the weak cell of column 0 at every corner. `make retention-margin` (`doc/retention_margin.rst`, commit 71abf12) measures the cell's hold margin between each corner's VDD and settled VVSS. The VVSS comes from the sleep bench with the extracted column, and the margin from a deck of the schematic 3-sigma cell:

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Settled VVSS (mV) | 132.1 | 212.4 | 136.4 | 162.0 | 138.0 |
| Hold margin, 3-sigma cell, q low (mV) | 606.1 | 531.2 | 618.1 | 452.7 | 599.9 |
| Hold margin, cell without shifts (mV) | 656.3 | 580.5 | 670.3 | 500.5 | 639.0 |

### Read-current 3-sigma cell

The read bench places a cell that is weak in read current (bitcell_current3s in `benches/bitcell_3sigma.sp`) in row 0 of column 0. Its threshold shifts follow from the read current's sensitivities, which the sensitivity bench measured on the schematic cell at tt and 1.4 V (commit ac6de4d), by the same formula as those of the other two 3-sigma cells. They raise the threshold of access_t by 132.2 mV and of down_t by 7.5 mV, which lowers the cell's read current of 66.0 uA by 16.2 uA to first order. Each shift is a current source across a 1 kOhm resistor in series with the gate. Column 0 of the bench is a copy of the column schematic with the drawn column's wiring loads, and the cell is mirrored, so the stored 1 of row 0 discharges BLB through its weak side. Rows 1 to 15 of that column hold the opposite bit, so their leakage pulls BL. Columns 1 to 15 remain extracted. The bench stores rows 0 and 15 by initial condition, because it times reads, not writes, and starts asleep at the DC solution of the sleeping macro, then wakes before its reads. The wake bench times the bit of the same cell.

| Figure | Name | Limit |
|---|---|---|
| Access time over all 16 Q bits (ns) | t_access_ns | at most 6 |
| Least bitline or latch-node differential at SAE over columns 1 to 15 (mV) | dv_sae_mv | at least 90 |
| Least and greatest mean differential over columns 1 to 15 of a read (mV) | dv_mean_low_mv, dv_mean_high_mv | |
| Least differential of column 0 at SAE over the reads of row 0 (mV) | dv_weak_mv | at least 90 (project row read_weak_cell) |
| Least peak of the read wordline over the reads (V) | wordline_peak_v | |
| Least peak of the read wordline against VDDP at that instant (%) | wordline_peak_pct | at least 95 (project row wordline_full) |

Each differential is signed towards the stored bit, so a column that reads wrong gives a negative figure. The weak cell's differential lies 4 to 11 % under the drawn columns'. With mismatch at sf_cold (`doc/read_mismatch.rst`) the least differential of the drawn columns, 401.3 mV, falls below the weak cell's 432.4 mV, because the latch node behind each isolation PMOS, not the cell, sets the differential at SAE.

## Input timing

The input_timing bench drives a slice of the macro (power, timing, decoder, one column and one data bit, with the lumped loads of the rest) through the harness's kit buffers and bisects, for each input class in both directions, the latest change before the clock edge that is still taken (set-up) and the earliest change after it that is still ignored (hold), to 20 ps. The figures are at the pins, from the same clean-clone run. A negative hold time means that an input may change that long before the edge and still be ignored, so a host may change every input at the rising edge. The rows hold_ce, hold_we, hold_a and hold_d hold each hold time at 0 ps or less at every corner.

| Input | Time (ps) | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| CE | set-up | 543 | 1064 | 376 | 844 | 723 |
| CE | hold | -277 | -460 | -206 | -359 | -446 |
| WE | set-up | 509 | 994 | 353 | 809 | 654 |
| WE | hold | -230 | -378 | -170 | -300 | -399 |
| A | set-up | 486 | 971 | 329 | 774 | 631 |
| A | hold | -207 | -367 | -159 | -276 | -375 |
| D | set-up | 449 | 935 | 306 | 727 | 607 |
| D | hold | -196 | -343 | -135 | -276 | -352 |

## The drawn column

`layout/column.tcl` draws the column in Magic from the kit's device generators: one bit cell under logic rules, placed sixteen times and mirrored so that neighbours share contacts and wells, then the precharge, the write pair and the sense amplifier. The nfet_01v8_lvt input pair is common-centroid (ABBA, two fingers a side), and the PMOS cross-coupled pair and the isolation pair are symmetric. The wires that cross-couple the PMOS loads are twisted, so that sat and sab see the same coupling to iso. `make layout` writes the GDS into `build/layout/`, and `signoff/column.toml` signs the column off on its own: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and the offset row on the extracted column.

The column is 5.38 um by 37.32 um (200.75 um2), with a bit cell of 5.29 um by 1.60 um. Magic's capacitance-only extraction gives 7.75 fF on BL, 7.87 fF on BLB (the schematic estimated 12 fF), 1.42 to 1.50 fF of wordline wire a column (estimated 0.5 fF) and 3.2 fF on each amplifier node. The bench-only 3-sigma variants, which start from the column schematic, carry these bitline and wordline loads. `make picture` draws `doc/column_layout.png`.

![Column layout](doc/column_layout.png)

Not yet drawn: dummy fingers at the ends of the input pair, and substrate ties inside the array (they sit above the array, below the write pair and at the bottom). The io block is not drawn, so wbl, wblb, sat and sab end inside the column.

## Device currents

These off currents (|Vgs| = 0, |Vds| = VDD) at ff_hot and on currents (|Vgs| = |Vds| = VDD) at ss_cold were measured by the devices bench before the cells, header, footer and clamp were sized (`signoff sim signoff/bigkeep16.toml devices --corner ff_hot`, schematic, junction areas included, gmin 1e-15 S). Off currents at ss_cold are below 1 pA for every device.

| Device | W / L (um) | Off at ff_hot (pA) | On at ss_cold (uA) |
|---|---|---|---|
| pfet_01v8 | 0.42 / 0.15 | 3677 | 38.3 |
| pfet_01v8 | 0.42 / 0.25 | 48.5 | 22.1 |
| pfet_01v8 | 0.42 / 0.35 | 4.97 | 16.3 |
| pfet_01v8 | 0.42 / 0.50 | 1.06 | 11.5 |
| nfet_01v8 | 0.42 / 0.15 | 13.3 | 124 |
| nfet_01v8 | 0.42 / 0.18 | 1.92 | 118 |
| nfet_01v8 | 0.84 / 0.15 | 33.9 | 292 |
| pfet_01v8_hvt | 1 / 0.15 | 72.4 | 65.6 |
| pfet_01v8_hvt | 1 / 0.35 | 0.75 | 23.9 |
| pfet_01v8_hvt | 1 / 0.50 | 1.17 | 17.1 |
| pfet_01v8 | 1 / 0.15 | 52267 | 103 |
| pfet_01v8 | 1 / 0.35 | 1.03 | 34.8 |
| pfet_01v8 | 1 / 0.50 | 2.11 | 24.2 |
| nfet_01v8 | 1 / 0.15 | 44.7 | 354 |

The cell pull-up is therefore 0.42 by 0.35 um, which leaks 700 times less than a 0.15 um device, and the 200 um main header is pfet_01v8_hvt at 0.15 um, where a standard-threshold header of the same width would leak over 10 uA at ff_hot.

No bias current flows into VVSS in sleep, so the sleep current is the leakage of the macro itself. VVSS floats up to where the diode clamp sinks what the array leaks. `make sleep-parts` (`doc/sleep_parts.rst`, commit 47e1725, schematic periphery with the extracted column, gmin 1e-15 S) splits the pin current at each corner from a run in which every block's VDD and every power device's rail pass through a 0 V source:

| Part (nA) | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Pin, clock stopped | 0.188 | 0.022 | 6.64 | 0.033 | 2.46 |
| Array (cells and column wells) | 0.170 | 0.019 | 5.40 | 0.028 | 1.59 |
| Headers | 0.0003 | 0.0000 | 1.05 | 0.0000 | 0.78 |
| Always-on logic | 0.017 | 0.003 | 0.195 | 0.004 | 0.084 |
| Clamp (VVSS to VSS) | 0.166 | 0.019 | 4.38 | 0.025 | 1.09 |
| Footer (VVSS to VSS) | 0.0003 | 0.0000 | 0.011 | 0.0000 | 0.007 |
| VDDP discharge device | 0.016 | 0.002 | 1.66 | 0.004 | 0.85 |
| VVSS (mV) | 132 | 212 | 136 | 162 | 138 |

The array's current reaches VSS mostly through the clamp; the rest leaves each cell's high node through its access device and reaches VSS through the bitlines, the precharge devices, VDDP and the discharge device, which also carries the headers' current. The footer carries almost nothing, because its gate is at VSS while the clamp's gate sits at VVSS. At ngspice's default gmin of 1e-12 S the same runs at commit 4a2ac00 gave 1.2 to 1.5 nA more at every corner (see Design failures, Sleep current that was mostly gmin).

## Bench CPU times

CPU time (user and system) of each ngspice run of the same clean-clone run, sampled once a second from /proc, in minutes, so each run's last second is missing. The flow, the Icarus benches and the post scripts are not ngspice runs and are left out of the table. The whole `.ci/run` of 136f05b took 26.5 minutes on 8 cores and 155.8 CPU-minutes (153.3 user, 2.6 system): within the 30 minutes that CI aims at, and over its 150 CPU-minutes. The budget therefore stays on the pending list (see Design failures, CI over its budget). On a machine with 2 cores the run would take about 80 minutes. The clean-clone run of 3719f67, whose benches differ from 136f05b only in the check of each run's DC start, took 30.2 minutes and 174.8 CPU-minutes the same afternoon, and that of aa2455d, before the sleep floor, 30.6 minutes and 168.8 CPU-minutes, so single benches move by 10 to 20 % between such runs with the load on the machine.

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_hot | All corners |
|---|---|---|---|---|---|---|
| function | 9.1 | 10.2 | 8.8 | 10.2 | 8.5 | 46.8 |
| model | 3.1 | 3.8 | 3.5 | 5.1 | 3.3 | 18.7 |
| wake | 3.4 | 3.5 | 3.5 | 4.4 | 3.5 | 18.3 |
| read | 2.4 | 2.6 | 2.4 | 2.5 | 2.3 | 12.2 |
| powerup | 2.5 | 2.4 | 1.9 | 2.7 | 2.0 | 11.5 |
| write_margin | 1.2 | 1.7 | 1.1 | 2.7 | 1.1 | 7.9 |
| sa_offset | 1.3 | 1.5 | 1.3 | 1.5 | 1.3 | 6.9 |
| input_timing | 1.0 | 0.9 | 1.0 | 2.9 | 0.8 | 6.5 |
| sleep |  |  | 5.5 |  |  | 5.5 |
| fault small_header_phase (sleep) |  |  | 5.4 |  |  | 5.4 |
| supply | 3.7 |  |  |  |  | 3.7 |
| read_disturb | 0.6 | 0.5 | 0.8 | 0.5 | 0.7 | 3.1 |
| fault dummy_wordline_held (supply) | 2.5 |  |  |  |  | 2.5 |
| column configuration, sa_offset | 1.4 |  |  |  |  | 1.4 |
| all ngspice runs, with the project tests |  |  |  |  |  | 150.7 |

Every macro run spends some 45 s loading and setting up the macro before its operating point or transient, which over the 34 macro runs is about 25 of these minutes by estimate. The function bench writes and reads all sixteen words through the pins, which is most of its transient. Against the run of aa2455d, the read bench costs 3.4 CPU-minutes more, because it now starts asleep and wakes before its reads, and the wake bench, which no longer takes a second sleep, 2.4 less. The sleep bench, with a 2 us sleep from its DC solution in place of a 40 us settle, costs 0.9 less.

## Planted faults

Each fault is a patch that the sign-off run applies to a copy of the project, and each must make its row fail.

| Patch | Slip | Row that catches it |
|---|---|---|
| tests/faults/small_header_phase.patch | The small header's driver takes the wrong phase, so the header is on in sleep | sleep_current and sleep_floor at ff_hot |
| tests/faults/dummy_wordline_held.patch | The dummy enable is copied from the wordline enable with its detector input tied low, so the replica never ends the dummy wordline, which then draws against its clamp for the rest of every clock-high phase | supply_current_margin at tt |
| tests/faults/wake_count_short.patch | The sequencer's wake count is two edges | logic_bench |
| tests/faults/pair_gate_on_tail.patch (column configuration) | A strip of the amplifier's input pair lands one contact to the left in the layout script, shorting sab to the tail | the column's LVS |

On a patched copy of 4a2ac00, `signoff sim signoff/bigkeep16.toml sleep --corner ff_hot` gave 270.8 uA for the small header fault (extracted column). The dummy wordline fault moves the model's energy figures. On a patched copy of dc75485, `signoff sim signoff/bigkeep16.toml supply --corner tt` gave 251.1 uA instead of the 236.9 uA of the same commit unpatched. On a patched copy of 16ecb1b, `signoff sim signoff/bigkeep16.toml model --corner tt` gave e_read_pj 4.572 instead of 4.455 and e_write_pj 4.497 instead of 4.309 (unpatched run at 7284723, the same circuit), with its timing figures unchanged (both extracted column). The wordline driver fault that this replaced no longer applies, because the full-swing read wordline no longer depends on the driver's strength for its height.

## Records outside CI

Some checks take too long for CI. Each is a make target that reruns its simulations with `signoff sim` and writes its figures into `doc/`, failures too, with the commit and commands that made them (see `doc/records.rst`). `corners/records.toml` and `corners/crossings.toml` hold their benches and corners outside `signoff/`, so CI does not run them.

Only `make read-mismatch` has been rerun since the read wordline became full-swing and replica-timed. The other records below were made on the earlier read timing, at the commits that they name, and have not been rerun on the present circuit.

| Target | What it runs | Status |
|---|---|---|
| `make mismatch-vth` | threshold spread of the six bit-cell devices, 200 samples at tt, against the sigma that `benches/three_sigma.py` derives | run, `doc/mismatch_vth.rst`: within 4.1 % for every device |
| `make crossings` | each block's shortest bench at ss 1.98 V -40 C, ff 1.62 V 85 C, ss with low R and C, ff with high R and C; the wake bench also at ss and sf, 1.62 V, 85 C | run at commit f48c392, `doc/crossings.rst`: every row met; the longest wake is 44.2 ns and the latest inhibit end 33.3 ns, both at ss_hot |
| `make read-mismatch` | the read bench with 20 samples and the offset with 40 at sf_cold | run at commit 95b4835, `doc/read_mismatch.rst`: least dv_sae 401.3 mV (52.9 mV at f48c392 with the runt read wordline), column means 434.2 to 470.6 mV (102 to 534 mV before), longest access 1.93 ns, offset sigma 6.30 mV; the read-current 3-sigma cell's 432.4 mV without mismatch does not bound the least sample, because the differential at SAE is set by the amplifier node behind its isolation PMOS |
| `make wake-phase` | the wake bench with the release in 1 ns steps over a period at fs_hot, in three parts side by side | run at commit 36c316f, `doc/wake_phase.rst`: the longest wake, 40.09 ns, came where the inhibit ended 0.13 ns after an edge, so CI now times that phase |
| `make sleep-phase` | SLEEP at six phases of a read (fs_hot) and of a write (sf_cold), every word read back, in three parts each | run at commits d3b89d0 (read) and b10eace (write), `doc/sleep_phase.rst`: no wrong bit at any of the twelve phases, and every interrupted write completed |
| `make sleep-parts` | the sleeping macro at every corner from its DC solution, 2 us with the clock stopped, each block's VDD and each power device's rail through a 0 V source | run at commit 47e1725, `doc/sleep_parts.rst`: 6.64 nA at ff_hot, of which the array draws 5.40 nA, and 22 pA at ss_cold |
| `make retention-margin` | the sleep bench at every corner for its settled VVSS, then the hold margin of the retention 3-sigma cell between that corner's VDD and VVSS | run at commit 71abf12, `doc/retention_margin.rst`: least margin 452.7 mV, at sf_cold |
| `make flip-rerun` | the wake bench at sf_cold without the solver guide, with its own settings (FLIP_MODE=0), a 0.1 ns step limit (1) or reltol 1e-4 (2), every cell compared across both sleeps | run at commit 90d3de1 in all three modes: no cell changed state (see `doc/failures.rst`, which also gives a run without device bypass that lost 160 cells) |
| `make model-records` | the model bench at fs_hot, at tt from 1.62 to 1.98 V and at ff_hot, and the sleep bench at ff at 85, 55 and 25 C, then the timed model over the release phase, the supply and the temperature | transistor runs at commit 71abf12, written at 3127653, `doc/model_records.rst`: the model wake is within 0.97 % of the transistor sweep at all ten releases; the access time is within 1.6 % from 1.62 to 1.98 V; the sleep bench rises from 0.590 to 1.598 to 6.642 nA at 25, 55 and 85 C, and the model, fitted at 85 and 55 C (doubling every 14.6 C), meets both within 0.1 % but gives 0.384 nA at 25 C, 35 % under the bench, so that check failed: the leakage does not double at one rate over 60 C, and the fit's two points lie at the hot end |

## Timed model

`model/bigkeep16.sv` is a timed SystemVerilog model of the macro for the logic around it. It takes the block figures of one corner from a file of `name value` lines, given by the plusarg `+bigkeep16_params=PATH`, and builds the access time from them. The read wordline rises to the full supply, so the cell's read current and the bitline load give the bitline slope. The replica detector ends the wordline, isolation ends the read window if it comes first, and the latch nodes take the bitline swing over that window only down to the level that the isolation devices pass. The sense amplifier regenerates from that differential with one time constant. The supply charge follows an idle current, an energy per read and per write, a sleep current that follows the temperature, and a charge per wake. The model bench (`model` in `signoff/bigkeep16.toml`, run by `benches/model_bench.py`) writes that file at each corner and then checks the model against the transistor macro. No transistor access time, wake time or differential goes into the file.

### Characterisation

Three small decks give the block figures. Each is simulated through the sign-off tool's header and netlist, so the column is the extracted one, and each drives its blocks through kit buffers.

| Deck | Circuit | Figures |
|---|---|---|
| benches/model_slice.sp | Power, timing (with the replica bitline), decoder, one column and one io, with the lumped loads of the other columns and the Q load of the benches | A read of row 1, which holds the opposite value to every other row. The input latches. Sleep entry, and the end of the inhibit after a 1 us sleep |
| benches/model_cell.sp | One column and its io, wordline 1 high | The cell current with both bitlines held at VDD through sat and sab (ISO low), and, once the precharge has let go and wordline 1 is up, the slope of BL and the level that sat reaches behind it |
| benches/model_amp.sp | One column and its io, with the differential forced on sat and sab as in the offset bench | Amplifier delay at 100 mV and at 25 mV |

Times run from the 50 % rise of the CLK pin unless the table says otherwise.

| Parameter | Definition |
|---|---|
| t_wordline_ns | 50 % rise of the read wordline |
| t_replica_ns | 50 % rise of read_kill, the detector on the replica bitline that ends the read wordline |
| t_kill_ns | read_kill at 50 % to the 50 % fall of the read wordline (wlen, row gate and driver) |
| t_isolate_ns | 10 % rise of ISO, where the latch nodes stop following the bitlines |
| t_sense_ns | 25 % rise of SAE, where the tail starts to conduct |
| i_cell_ua | Cell read current, DC, with the wordline and both bitlines at VDD |
| bitline_slope_v_per_ns, c_bitline_ff | BL slope from 0.15 V to 0.45 V below VDD with the wordline fully up, and i_cell_ua over it |
| latch_floor_v | Level of sat 0.5 ns after the 50 % rise of the wordline, with ISO held low |
| amp_delay_ns | SAE at 25 % to the falling latch node at 50 %, at amp_dv_ref_mv (100 mV) |
| amp_tau_ns | Regeneration time constant, (t25 - t100) / ln(100/25) from a second run at 25 mV |
| t_output_ns | Falling latch node at 50 % to Q at 50 % in the slice read |
| t_inhibit_ns | SLEEP falling at 50 % to the 50 % fall of the access inhibit |
| t_entry_ns | SLEEP rising at 50 % to the 50 % rise of hold |
| setup_X_ns, hold_X_ns | For CE, WE, A and D, the worse of a rising and a falling input: set-up is the pin to the latch's store node less CLK to lat, and hold is CLK to lat less the pin to the latch's d_n |
| i_idle_ua | Mean VDD pin current of the macro run over an idle clock cycle (CE low) |
| e_read_pj, e_write_pj | VDD pin charge of the macro run over two reads or two inverting writes and the idle cycle after them, less the idle current over that window, times VDD, for one access |
| i_sleep_ua, sleep_temp_c | Mean VDD pin current of the macro run from 5 ns of the sleep that it starts in until 1 ns before the first clock edge or the release, and the corner's temperature at which it was taken |
| sleep_doubling_c | Temperature interval over which the sleep current doubles, from i_sleep_ua and the same start solved again 30 C nearer the middle of the range (55 C for tt and the hot corners, -10 C for the cold ones) |
| q_wake_pc | VDD pin charge of the macro run from SLEEP falling at the end of that sleep to the CLK fall before the first access, less the idle current over that time |

The read path follows these equations, in which s = i_cell_ua / c_bitline_ff is the bitline slope in V/ns:

```
window = min(t_replica_ns + t_kill_ns, t_isolate_ns) - t_wordline_ns
swing  = vdd_v - latch_floor_v
dv_mv  = 1000 * swing * (1 - exp(-s * window / swing))
access = t_sense_ns + amp_delay_ns + amp_tau_ns * ln(amp_dv_ref_mv / dv_mv) + t_output_ns
```

The latch nodes follow the bitlines through the PMOS isolation devices, which pass a falling bitline only while the latch node stays a threshold above ISO. A latch node therefore slows down and settles near latch_floor_v while its bitline goes on towards VSS, and it stops as soon as ISO starts to rise, which is why t_isolate_ns is taken at 10 % of VDD. For a short window the differential is the bitline swing s * window, and for a long one it saturates at the swing down to the floor. A read whose differential is under six offset sigmas returns X. The bench also prints the peak of the slice's read wordline (wordline_peak_v) and stops if it is under 90 % of VDD, because the model takes the cell current with the wordline fully up.

The model bills the idle current from the rise of SLEEP until the entry delay (t_entry_ns) has cut the periphery, and the sleep current after that. The sleep current at the model's own temperature temp_c is i_sleep_ua * 2^((temp_c - sleep_temp_c) / sleep_doubling_c), so you can set temp_c to run one corner's figures at another temperature. A SLEEP that is high at 0 ns is taken as a power-up asleep, whose periphery never turns on. At each release after the cut the model bills q_wake_pc, which recharges VDDP with its decoupling and the bitlines.

The macro run takes both sleep figures at the DC solution of the sleeping macro, where VVSS stands where the clamp sinks what the array leaks. It reads the current only after the transient has released the held cell nodes, because during the solution each held node takes its leakage from the hold and not from its pull-up. The run sets ngspice's gmin to 1e-15 S across each junction, as the sleep bench does. With the default 1e-12 S the current at tt and at the cold corners was mostly that conductance and hardly moved with temperature (1.54 and 1.75 nA at tt at 25 and 55 C, at commit a35e159). With 1e-15 S the sleep current at tt is 0.187 nA at 25 C and 0.396 nA at 55 C, so it doubles every 28 C, and at ss_cold it is 0.023 nA at -40 C (model bench at tt and ss_cold, commit 71abf12).

The wake charge is taken from the settled sleep, because a short sleep leaves VDDP and the bitlines partly charged, so the model overstates the wake charge of a short sleep. At commit 4b12eae, whose run also slept 400 ns after its reads, that wake drew 5.37 pC at tt against 6.03 pC after the settled sleep. The currents come from the macro run and exclude the charge of the Q loads, as the supply bench does. Each window of e_read_pj and e_write_pj starts at a CLK fall and ends one idle cycle after its accesses, because the precharge of an access runs after CLK falls.

### Comparison

The bench builds one pin sequence (`model_sequence` in `benches/stimulus.py`): about 20 ns of sleep from the start, a release, reads of row 0 in every cycle from the release until three of them have been taken, an idle cycle, writes of 0x5555 to row 0 and 0xAAAA to row 15, an idle cycle, a read of each, so that the second one toggles every Q bit, and two idle cycles. Rows 0 and 15 start with the inverse of their words, so that every write flips every cell, and `model/replay_tb.sv` loads the model's memory with the same words. The release is placed by the slice's t_inhibit_ns so that the inhibit ends in the middle of a clock low phase. The transistor macro runs this sequence through the harness's kit buffers, and `model/replay_tb.sv` replays the same pin changes on the model in Icarus. The access time runs from the CLK pin to the last Q bit of the timed read, and the wake time from SLEEP falling to the last Q bit of the first read that shows the retained word (0xAAAA). Every later read of the wake must show it too. The rows model_agreement (access) and model_wake_agreement (wake) hold each error at 15 % or less. For comparison only, the bench also prints the smallest sat to sab differential of the timed read at SAE in the macro (dv_transistor_mv) beside the model's (dv_model_mv), and the model's supply current with one read and one write every 20 ns (i_supply_model_ua). The macro run does not take that pattern, so no transistor figure stands beside it. The supply bench gave 284 uA at tt for it at commit 673b211, before the replica timing. The bench also prints the model's own bill over the sleep window (i_sleep_model_ua) and over the wake window less its idle current (q_wake_model_pc), beside the macro's q_wake_transistor_pc.

The macro's run starts asleep at the DC solution of the sleeping macro, with the high node of every cell held by an initial condition while the solution is found, as the sleep bench does. With SLEEP low and both nodes of every cell held, the operating point had taken longer than the whole transient at ss_cold, so the run used to start from initial conditions without one. After the transient the control block sets the second temperature and solves the same start again, in the same ngspice process, so the macro is loaded once. The run used to sleep for 400 ns after its reads and wake from there, and it now wakes only from the start. Dropping that sleep saves more transient than the two operating points cost: at tt the transient took 94 s against 135 s at fe1922e, and each operating point 7 s (runs of a35e159 and fe1922e).

### Results

The figures below come from `signoff sim signoff/bigkeep16.toml model --corner CORNER` at commit 7284723, one run folder to a corner and at most two corners at a time, with the extracted column (the timing, decoder, io and power blocks are schematic). The differential and current rows are model figures unless they say transistor, and every transistor figure is extracted column.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| t_wordline_ns | 0.602 | 0.924 | 0.444 | 0.829 | 0.718 |
| t_replica_ns | 0.712 | 1.104 | 0.524 | 0.968 | 0.873 |
| t_kill_ns | 0.299 | 0.409 | 0.239 | 0.337 | 0.366 |
| Wordline end, t_replica_ns + t_kill_ns (ns) | 1.011 | 1.513 | 0.762 | 1.305 | 1.239 |
| t_isolate_ns | 0.855 | 1.308 | 0.622 | 1.123 | 1.063 |
| t_sense_ns | 0.962 | 1.480 | 0.716 | 1.274 | 1.192 |
| wordline_peak_v | 1.778 | 1.605 | 1.947 | 1.589 | 1.613 |
| i_cell_ua | 123.7 | 83.8 | 164.7 | 91.5 | 73.7 |
| bitline_slope_v_per_ns | 6.11 | 4.44 | 8.19 | 7.24 | 3.21 |
| c_bitline_ff | 20.2 | 18.9 | 20.1 | 12.6 | 23.0 |
| latch_floor_v | 0.955 | 1.038 | 0.863 | 1.044 | 0.824 |
| Read window (ns) | 0.253 | 0.383 | 0.178 | 0.294 | 0.345 |
| amp_delay_ns | 0.123 | 0.203 | 0.093 | 0.164 | 0.163 |
| amp_tau_ns | 0.0097 | 0.0170 | 0.0067 | 0.0119 | 0.0183 |
| t_output_ns | 0.206 | 0.299 | 0.166 | 0.257 | 0.262 |
| t_inhibit_ns | 21.71 | 27.40 | 22.86 | 23.74 | 28.94 |
| t_entry_ns | 29.22 | 44.88 | 21.17 | 44.00 | 36.44 |
| setup_ce_ns / hold_ce_ns | 0.484 / -0.247 | 0.903 / -0.429 | 0.330 / -0.181 | 0.867 / -0.324 | 0.543 / -0.412 |
| setup_we_ns / hold_we_ns | 0.391 / -0.162 | 0.794 / -0.269 | 0.270 / -0.115 | 0.743 / -0.197 | 0.433 / -0.309 |
| setup_a_ns / hold_a_ns | 0.402 / -0.162 | 0.765 / -0.285 | 0.264 / -0.123 | 0.746 / -0.225 | 0.433 / -0.309 |
| setup_d_ns / hold_d_ns | 0.404 / -0.162 | 0.767 / -0.285 | 0.266 / -0.123 | 0.753 / -0.225 | 0.434 / -0.309 |
| i_idle_ua | 14.5 | 12.4 | 28.0 | 12.4 | 16.5 |
| e_read_pj | 4.45 | 3.35 | 5.81 | 3.24 | 3.63 |
| e_write_pj | 4.31 | 3.22 | 5.75 | 3.14 | 3.60 |
| e_write_pj / VDD^2 (pJ/V^2) | 1.330 | 1.226 | 1.466 | 1.196 | 1.370 |
| Supply current, one read and one write every 20 ns (uA) | 258 | 215 | 320 | 209 | 240 |
| Differential at SAE, transistor / model (mV) | 638 / 709 | 508 / 551 | 712 / 815 | 467 / 562 | 587 / 597 |
| Differential error (%) | +11.3 | +8.5 | +14.4 | +20.3 | +1.8 |
| Inhibit in the macro run (ns) | 21.83 | 27.48 | 23.01 | 23.71 | 28.75 |
| Access, transistor / model (ns) | 1.276 / 1.272 | 1.996 / 1.953 | 0.955 / 0.962 | 1.718 / 1.675 | 1.596 / 1.585 |
| Access error (%), at most 15 | 0.28 | 2.17 | 0.78 | 2.49 | 0.67 |
| Wake, transistor / model (ns) | 25.37 / 25.48 | 31.68 / 31.85 | 26.25 / 26.33 | 27.73 / 27.91 | 32.91 / 33.02 |
| Wake error (%), at most 15 | 0.43 | 0.55 | 0.31 | 0.65 | 0.34 |
| Bench CPU time (s) | 235 | 250 | 245 | 268 | 206 |

Isolation comes 0.14 to 0.21 ns before the wordline end at every corner, so ISO closes the window. Both follow the replica bitline, ISO through its second detector and the inverter chain. The model's differential lies 2 to 20 % above the macro's. The cell deck drives its wordline from a kit buffer, which rises faster than the decoded wordline of the slice and of the macro, so the deck's latch node runs ahead of theirs. An error of 20 % moves the access time by amp_tau_ns * ln(1.2), under 4 ps. The model's built-in defaults are the tt figures above for the read path and the supply, those of commit 993276d for the input latches, sleep entry and inhibit, and those of commit 71abf12 for the sleep current and the wake charge.

The sleep and wake figures below come from the model bench of the clean-clone CI run of 136f05b, in which the macro run starts asleep at the DC solution of the sleeping macro and the wake comparison uses its first release (model figures unless they say transistor, extracted column).

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| i_sleep_ua at the corner (nA) | 0.187 | 0.023 | 6.64 | 0.031 | 2.45 |
| Second temperature (C) and its sleep current (nA) | 55, 0.396 | -10, 0.034 | 55, 1.60 | -10, 0.049 | 55, 0.276 |
| sleep_doubling_c (C) | 27.6 | 53.5 | 14.6 | 44.6 | 9.5 |
| VVSS in sleep (mV) | 132 | 212 | 136 | 162 | 138 |
| Wake charge, transistor / model (pC) | 5.810 / 5.809 | 5.141 / 5.140 | 6.633 / 6.630 | 5.031 / 5.030 | 5.346 / 5.344 |
| Wake, transistor / model (ns) | 24.86 / 24.97 | 32.25 / 32.46 | 26.44 / 26.53 | 27.95 / 28.12 | 32.71 / 32.81 |
| Wake error (%), at most 15 | 0.44 | 0.64 | 0.35 | 0.61 | 0.28 |
| Access error (%), at most 15 | 0.17 | 0.48 | 1.71 | 3.95 | 1.30 |
| Bench CPU time (s), from its own log | 288 | 270 | 240 | 362 | 209 |

ISO now also rises through a write, so a write no longer leaves the amplifier nodes half on, and e_write_pj follows the square of the supply. e_write_pj / VDD^2 lies between 1.20 and 1.47 pJ/V^2 over the corners, where the runs of commits 993276d and 8362818, before the replica timing, gave 1.27 to 2.19 pJ/V^2. What is left of the spread follows the temperature, with ff_hot and fs_hot highest and the cold corners lowest.

In the clean-clone runs of 9d78e81 and aa2455d, after the solver guide changed, the model bench gave the same access errors of 0.17 % (tt), 0.45 % (ss_cold), 1.70 % (ff_hot), 3.99 % (sf_cold) and 1.31 % (fs_hot) and wake errors of 0.28 to 0.56 %.

The slice's inhibit follows a 1 us sleep and the macro's a 400 ns sleep. They differ by 0.19 ns at most, so the slice stands in for the macro. At sf_cold the bitline load reads 12.6 fF against about 20 fF elsewhere, because sat trails BL through the isolation device in the slope window, so the slope on BL sees less of the amplifier node. The whole bench took 20.1 CPU-minutes (user and system, `/usr/bin/time`) over the five corners, most of it in the macro transient.

The set-up and hold times above are delays through the latches at their 50 % points, not the bisection at the pins of the Input timing table. Against that table (clean-clone run of 136f05b, extracted column) these model figures (runs of 7284723, extracted column) give set-up times 28 to 221 ps shorter, most for WE at fs_hot (0.433 ns against 654 ps), at every corner and input but CE and D at sf_cold, where they are 23 and 26 ps longer, and hold times 12 to 109 ps less negative. By these figures the model's set-up check can pass an input that the macro does not take (no replay has shown one), so a host's inputs are timed to the Input timing table, not to the model's checks.

## Sleep sequencer

The sequencer (`rtl/sequencer.sv`) sits between the host and the macro. It gates CE with ready, passes WE, A and D straight through, and isolates Q with AND gates. Reset leaves the macro asleep with ready low.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | input | Host clock, 100 MHz, and reset (asynchronous, active low) |
| sleep_req | input | 1 asks for retention sleep, 0 asks for wake |
| host_ce, host_we, host_a, host_d | input | Host access, taken at a rising edge where ready is high |
| host_q | output | Read data, 0 while the macro is asleep or waking |
| ready | output | 1 while the host may access the macro |
| mem_ce, mem_we, mem_a, mem_d, mem_sleep | output | Macro CE, WE, A, D and SLEEP |
| mem_q | input | Macro Q |

On a sleep request, ready falls at the next edge and CE stays low for the edge at which SLEEP rises. A request withdrawn in that drain cycle returns to ready without a sleep. A read taken at the edge where ready falls still returns its word, because the Q gates close only as SLEEP rises. When the request falls, SLEEP falls at the next edge and ready rises WAKE_CYCLES (3) edges later, so the earliest access reaches the macro 40 ns after SLEEP falls. That covers the latest end of the access inhibit over every corner and crossing (33.33 ns at ss, 1.62 V, 85 C) plus the CE set-up time.

`make logic` runs the testbench `tb/sequencer_tb.sv` around the model and the reset test `tb/reset_tb.sv` in Icarus, through `tb/run_logic.py`. The testbench sets the model's t_inhibit_ns to 33.4 ns, drives the host from its own flops with a fixed seed, and keeps a scoreboard of the 16 words. It sends sleep requests in the cycle of a read, of a write and of an idle cycle and right after an access, withdraws them in the drain cycle and one to three cycles after SLEEP rose, holds a read from before ready, and mixes random traffic with sleeps. It fails a first read after a wake request that is wrong or later than ten cycles. The reset test fails on any X or Z output of the sequencer during and after reset.

The figures below come from the RTL with the timed model (`model/bigkeep16.sv`, typical figures apart from t_inhibit_ns), run by `signoff sim signoff/bigkeep16.toml logic --corner tt`.

| Figure | Limit | Result |
|---|---|---|
| Testbench, failed checks (logic.failures) | 0 | 0 |
| Reset test, unknown output bits (logic.unknown_outputs) | 0 | 0 |
| First read after a wake request (cycles) | at most 10 | 6 (3 for a request withdrawn in the drain cycle) |

The planted fault `tests/faults/wake_count_short.patch` sets WAKE_CYCLES to 2, which covers the inhibit at tt but not at the worst crossing, and the testbench fails with it.

## Using it

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Magic, Icarus Verilog (iverilog and vvp) for the sequencer and the model, OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD, Yosys and KLayout for the sequencer's flow, GNU make, Python 3 with numpy, matplotlib and pytest, KLayout's Python module for the layout picture, and the sign-off tool `signoff`, which this project does not contain and needs on the PATH. A sign-off run's last line is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`, which `signoff run` prints.

To run the function bench at the typical corner on a fresh machine:

```
make function-tt
```

To run the tests (the project's own tests, then the whole sign-off of the column and of the macro):

```
make check
```

`make all` regenerates the regular netlists from their scripts (`cells/column.py`, `cells/row_decoder.py`, `cells/bigkeep16.py`, whose outputs are committed), draws the column into `build/layout/`, and writes the bench stimulus (`benches/stimulus.py`) and the bench-only 3-sigma variants (`benches/variants.py`) into `build/`.

## Files

| Folder | Contents |
|---|---|
| cells/ | One block a file: bitcell, precharge, write_driver, sense_amp, column, row_decoder, timing, replica (the replica bitline and its detector), io, power, the gates and latch, and the top bigkeep16 |
| layout/ | The Magic script of the column and the script of its picture |
| benches/ | ngspice decks, one a bench, the stimulus generator, the post-run measures, the 3-sigma cell and its generator, and the record scripts |
| signoff/ | The configurations of the macro and of the drawn column, the copies of the locked limits, and the pending list |
| corners/ | The configurations of the records outside CI |
| model/ | The timed model and the testbench that replays a pin sequence on it |
| rtl/ | The sleep sequencer |
| tb/ | The sequencer's testbench and reset test, and the script that runs them |
| model/ | The timed SystemVerilog model of the macro |
| flow/ | The sequencer's OpenROAD configuration, constraints and flow script |
| doc/ | Datasheet and its plot script, design review table, design failures, records, the layout picture and plots |
| tests/ | Tests of the measures and generators, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
