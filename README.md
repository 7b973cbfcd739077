# bigkeep16

bigkeep16 is a 16-word by 16-bit synchronous SRAM hard macro for SKY130 with a retention sleep mode. It stores per-lane equalizer settings in an optical-link transceiver whose lanes idle for long stretches. In sleep the array ground floats up to a biased and clamped virtual ground (VVSS) and the periphery supply (VDDP) is cut and pulled to VSS, so every bit is kept at a fraction of a microampere. On wake the first correct read comes within ten clock cycles at 100 MHz.

The whole macro is hand-written SPICE on the kit's 1.8 V devices: a 16 by 16 array of 6T cells, a three-PMOS precharge and equalize and an NMOS write pair on each column, a static NAND decoder with inverter wordline drivers and always-on wordline clamps, a latch sense amplifier with PMOS isolation on each column, self-timing from a dummy wordline, and the sleep sequencing with footer, retention bias, diode clamp and two-step header.

## Block diagram

```
VDD ──┬─ always-on: cell pull-ups, sleep delays, access inhibit, wordline clamps, VVSS bias
      ├─ small header ─┐
      └─ main header ──┴─ VDDP: latches, timing, decoder, drivers, precharge, SA, I/O

CLK ─► clock buffer ─► access phase ─► dummy enable, row gate, driver ─► dummy wordline
                                                                          │
           WLOFF (dummy wordline) ◄─┬───── inverter chain ◄───────────────┘
           ISO (chain2), SAE (chain4) ◄─┘   write end (six more stages), WDEN off (three more)
A[3:0] ─► address latch ─► predecode ─► 16 NAND3 ─► 16 drivers ─► WL[15:0] (clamp on each)
D[15:0] ─► data latch ─► write gating ─► WBL/WBLB
           16 columns: 16 cells, precharge, write pair, latch SA ─► output latch ─► Q[15:0]
array VVSS ─► footer (nfet_01v8, 50 um) ∥ diode clamp ─► VSS, bias from VDD in sleep
SLEEP ─► access inhibit at once ─► entry delay ─► footer, headers off, hold
```

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock, 100 MHz. Every access starts on its rising edge |
| CE | input | Access enable, sampled at the rising edge |
| WE | input | 1 writes D, 0 reads |
| A[3:0] | input | Word address |
| D[15:0] | input | Write data |
| Q[15:0] | output | Read data. Writes and idle cycles leave Q unchanged. Q is low in sleep |
| SLEEP | input | 1 enters retention sleep, asynchronous to CLK |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Results

Every figure below is from the schematic (hand-written netlists with estimated wire loads). The figures come from one run of `.ci/run` (which runs `make check`) on a clean clone of commit f096e4c; a later `.ci/run` on a clean clone of 2a8331f, whose changes since f096e4c are comments, the README, a zero-valued test source in the offset bench and its tests, printed the same row figures. They agree with single `signoff sim signoff/bigkeep16.toml BENCH --corner CORNER` runs of the same netlists, except where the notes below name another run. No layout exists yet, so nothing here is extracted. The binding limits are those of the specification. The corners are tt (1.80 V, 25 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V, 85 C), sf_cold (1.62 V, -40 C) and fs_hot (1.62 V, 85 C).

| Figure | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Read access time, clock to Q (ns) | at most 6 | 1.133 | 1.782 | 0.855 | 1.520 | 1.408 |
| Bitline differential at SAE (mV) | at least 90 | 416 | 407 | 455 | 329 | 370 |
| Sense-amplifier offset sigma (mV), 40 samples | at most 12 | 6.48 | 6.26 | 6.46 | 6.08 | 6.58 |
| Read-disturb VDDmin, 3-sigma cell (V) | at most 1.45 | 1.00 (scan bottom) | 1.00 (scan bottom) | 1.00 (scan bottom) | 1.00 (scan bottom) | 1.00 (scan bottom) |
| Write VDDmin, 3-sigma cell (V), stretch | at most 1.40 | 1.02 | 1.20 | 1.00 | 1.20 | 1.00 |
| 3-sigma write at the corner supply (failed writes) | 0 | 0 | 0 | 0 | 0 | 0 |
| Sleep current (uA) | at most 1.5 (stretch 0.5) | 0.114 |  | 0.169 |  |  |
| Sleep release to a correct read, 3-sigma cell (ns) | at most 100 | 43.7 to 57.1 over the corners, worst at fs_hot | | | | |
| Supply current, alternating inverting checkerboards (uA) | at most 300 | 288 |  |  |  |  |
| Function bench, wrong bits | 0 | 0 | 0 | 0 | 0 | 0 |

An empty cell is a corner at which the specification states no row. Read-disturb VDDmin reads 1.00 V because no step of the scan lost the data down to its bottom at 1.00 V, at any of the three wordline rise times (50 ps, 250 ps, 1 ns). Write VDDmin is set by the self-timed wordline, which must close 1 ns before the next edge, not by the cell. The sign-off run reports the offset row's worst corner (6.58 mV at fs_hot) and its range (6.08 to 6.58 mV); the per-corner offset figures come from `signoff sim signoff/bigkeep16.toml sa_offset --corner CORNER --samples 40` runs of the same commit's bench. The offset is referred to the bitlines: the search reads the bitline differential at each end of its bracket, because cell leakage through the bench's 200 kOhm feeds moves it up to 0.5 mV from the drive at fs_hot. The sleep current at tt comes from a `signoff sim` run, because the row is stated at ff_hot only. The sign-off run's own table (`build/signoff/bigkeep16/spec/table.md` after `make check`) is the full record.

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

The cell pull-up is therefore 0.42 by 0.35 um, which leaks 700 times less than a 0.15 um device, and the 200 um main header is pfet_01v8_hvt at 0.15 um, which leaks about 15 nA at ff_hot where a standard-threshold header of the same width would leak over 10 uA. The sleep current is then set mostly by the retention bias of about 170 nA at ff_hot, which holds VVSS at a defined level within microseconds at every corner.

## Bench CPU times

CPU time of one run at tt, from the same `.ci/run` run with eight simulations sharing 8 cores: the transient analysis time that ngspice reports (function, wake, sleep, supply, read), or the run folder's wall time where the deck does not report it (write_margin, sa_offset, read_disturb). The macro benches use the KLU solver, and the breakpoints across the sleep edges come every 0.5 ns. The longest run was the function bench at ss_cold, 13.3 minutes of wall time, under the 15 minutes that the plan allows one run.

| Bench | What it runs | CPU at tt |
|---|---|---|
| function | 72 cycles, two 20 us sleeps, 624 checks of Q | 10.7 min |
| wake | two runs of 23 cycles and a 20 us sleep | 7.2 min |
| sleep | 50 cycles and a 20 us sleep (run at ff_hot) | 7.4 min at ff_hot |
| supply | 13 cycles | 1.9 min |
| read | 7 cycles | 0.9 min |
| write_margin | timing, decoder, power and one column, supply scan | 3.6 min (wall) |
| sa_offset | one sample of 13 short transients, 40 samples a corner | 8.3 s a sample (wall, mean of 200) |
| read_disturb | one column, supply scan | 0.5 min (wall) |
| devices | operating point | a few seconds |

That `.ci/run` run took 36 minutes on 8 cores: 28 minutes for the specification rows, 7 for the planted fault, and the tests. This is over the 30 minutes that CI aims at; on a machine with 2 cores the same work would take about four times as long.

## Using it

You need the SKY130 kit under `$PDK_ROOT`, ngspice, GNU make, Python 3 with numpy and pytest, and the sign-off tool `signoff`, which this project does not contain and needs on the PATH. The sign-off run's last line is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is on the pending list in `signoff/pending`, which `signoff run` prints.

To run the function bench at the typical corner on a fresh machine:

```
make function-tt
```

To run the tests (the project's own tests, then the whole sign-off run):

```
make check
```

`make all` regenerates the regular netlists from their scripts (`cells/column.py`, `cells/row_decoder.py`, `cells/bigkeep16.py`, whose outputs are committed), the bench stimulus (`benches/stimulus.py`) and the bench-only 3-sigma variants (`benches/variants.py`) in `build/`.

## Files

| Folder | Contents |
|---|---|
| cells/ | One block a file: bitcell, precharge, write_driver, sense_amp, column, row_decoder, timing, io, power, the gates and latch, and the top bigkeep16 |
| benches/ | ngspice decks, one a bench, the stimulus generator, the post-run measures, the 3-sigma cell and its generator |
| signoff/ | The sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | Design review table, design failures |
| tests/ | Tests of the measures and generators, with their inputs in tests/cases/ and the planted fault in tests/faults/ |
