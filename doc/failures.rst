Design failures
===============

Each failure met while the macro was brought up, with its cause and fix. All
were seen in schematic simulations.

CE latch stuck at ss_cold
-------------------------

No access ever started at ss_cold: the CE latch output stayed low with its
input high. The latch had a ratioed keeper (0.42 by 1 um), which held the
storage node at 0.56 V against the input gate and the two-high NOR that
drives it. The fix is a clocked keeper that is off while the latch is
transparent, used in every latch of the macro.

Sleep delay too long at ss_cold
-------------------------------

The first always-on delay timed both edges with a long-channel PMOS, and the
wake path took 87 ns at ss_cold against 38 ns at ff_hot. The delay cell now
inverts its input, so the wake edge is timed by a long-channel NMOS, whose
current moves least across the corners. The inhibit then ended 34 to 47 ns
after SLEEP falls at every corner.

Rails still moving when the bench woke the macro
------------------------------------------------

With a floating virtual ground, VVSS rose by about 2 mV per microsecond at
ss_cold and needed milliseconds to settle, and VDDP decayed as slowly. A
bench that woke the macro after a few microseconds never tested retention at
the collapsed rails. VDDP is now pulled to VSS in sleep by a small NMOS, and a
long-channel PMOS bias of 70 to 170 nA sets VVSS within about 10 us at every
corner. The function, sleep and wake benches fail when a rail still moves
faster than 100 mV per ms at the end of the sleep.

Array scrambled by a long solver step
-------------------------------------

A 5 ms sleep simulated with a 10 us step limit left random words in the array
at tt. In one step of 1.3 us the solver moved VVSS by 0.2 V and flipped
cells, which a slow leakage current cannot do. With the bias above, the sleep
needs only 20 us, so the step limit is 50 ns and the array keeps its data.

Supply current over the limit
-----------------------------

The first cut drew 385 uA at tt against 300 uA. The largest parts were the
read bitline swing, the latch-node capacitance of a 2 um2 amplifier pair
charged on every access, the full-size dummy enable path and the write-gating
NOR gates. The wordline-off tap moved to the dummy wordline, the pair to
1 um2 a side, the dummy path to half size, the NOR gates and the precharge to
about half width, and WDEN now ends before precharge starts. The supply
current is now 284 uA.

Inputs powering the periphery in sleep
--------------------------------------

The first sleep run at tt drew 1.1 uA, more than at ff_hot, and VDDP sat at
0.87 V instead of VSS. The address, data and WE pins went straight to latch
pass gates, whose PMOS drains forward-biased into the VDDP well whenever the
host held a pin high, so the inputs fed the periphery through those diodes
against the discharge device. Every latch now has an input inverter, and the
macro's pins see only gates.

Wake phase that did not miss an edge
------------------------------------

The wake bench first timed the access inhibit to end 0.3 ns after a rising
clock edge at the source. At fs_hot the CE latch had not yet closed at that
instant, so the edge still started an access, and the run gave a shorter
wake time than the release just after an edge. The inhibit now ends 1 ns
after the edge, after the clock buffer and the latch clock.

Cells flipped by long solver steps
----------------------------------

After the input fix, the sleep bench at tt, the function bench at fs_hot and
ss_cold and the wake bench at sf_cold still lost bits. The cell nodes of idle
rows jumped from VDD to VVSS within a single step of 1 to 3 ns at the instant
the entry delay fired, with every wordline at VSS and VDD steady, which no
circuit path explains. The solver had grown its step in the quiet stretch
after SLEEP rose. Gear integration alone did not cure it. The stimulus now
adds a source that drives only its own resistor, with a breakpoint every
0.2 ns for 120 ns after each SLEEP edge, so the power switching is always
taken in short steps, and the macro benches integrate with Gear's method.
By a count of time points in the tt raw files, those breakpoints added about
30 % to the function run and about 60 % to the wake runs, and the function
bench took about 20 minutes a corner. The breakpoints now come
every 0.5 ns, which keeps every step there at 0.5 ns or less, and the four runs that had
lost bits (sleep at tt, function at fs_hot and ss_cold, wake at sf_cold)
kept every bit with that guide and the KLU solver.

The wake bench at sf_cold was later rerun on the schematic of that time with
the guide removed, in three ways: reltol 1e-4 with a 0.5 ns step limit over
the whole run, the default options (KLU, Gear, reltol 1e-3, 50 ns step
limit), and the default options with the sparse solver in place of KLU. Each
run covered the first release of the bench. The q node of all 256 cells was
compared with its state before SLEEP rose, at 200 ns and 1 us after the
entry, at the end of the sleep and at the end of the run. No cell changed
state in any run, although without the step limit the solver took steps of
6.2 ns (KLU) and 5.1 ns (sparse) across the instant the entry delay fired.
The sleep bench at tt and the function bench at fs_hot, rerun without the
guide at the default options, also kept every bit. The earlier flips were
not reproduced, so their cause is not known, and none of these runs shows a
circuit path that flips a cell at sleep entry.

With the extracted column, ``make flip-rerun`` runs the wake bench without the
guide and compares the q node of all 256 cells with its state before the
first sleep, 200 ns and 1 us after each entry, before each release and at the
end. On the benches of commit 90d3de1 without its device bypass, that run at
sf_cold counted 160 changed cells at every instant from 200 ns after the
second entry to the end. 166 cells had changed state in one step of 0.72 ns
that ended 11 ns after the release of the short sleep.
Two copies of that deck run by hand to 1.4 us, one with a 0.1 ns step limit
and one with reltol 1e-4, kept every cell. At commit 90d3de1, with device
bypass, ``make flip-rerun`` at sf_cold kept every cell with the bench's own
settings (FLIP_MODE=0, steps of up to 13 ns across the power switching), with
a 0.1 ns step limit (FLIP_MODE=1) and with reltol 1e-4 (FLIP_MODE=2). The
flips therefore come from the solver, not from the circuit, and whether a run
shows them depends on its settings in a way that no rule here predicts. The
guide stays, and the function and sleep benches read every word back after
each sleep, so a flip in CI fails the run instead of passing unseen.

Offset bench stopped at fs_hot
------------------------------

The sense amplifier offset search drives the bitlines through 200 kOhm
feeds. At fs_hot, cell leakage through those feeds moved the bitline
differential 0.39 mV from the drive, and the bench stopped on its own check
that this error stay below the 0.1 mV search step. So 39 of 40 samples at
that corner gave no figure. The search now reads the bitline differential at
each bracket end and reports the flip referred to the bitlines. It stops
only when the error passes 2 mV, where the feeds would set the differential
instead of the drive.

Periphery powered up with SLEEP high
------------------------------------

The first run of the power-up bench at tt ramped VDD from 0 V in 1 us with
SLEEP high, and VDDP rose to 1.14 V about 600 ns into the ramp. The entry
delay's ramp node had half of its capacitance to VSS and charged only through
its long-channel PMOS, so it lagged VDD by about 0.5 V and left the headers on
until it caught up. All of the delay capacitance is now gate to VDD, so the
ramp node follows VDD and the delays power up in the sleep state. The same
run then gave a VDDP peak of 0.13 V.

Input edges read as a moving rail
---------------------------------

Once the function bench launched its inputs at the rising edge, the settle
check at fs_hot failed the second sleep with VDDP moving at 477 mV/ms. The
inputs of the first cycle after the sleep changed 5 ns before the end of the
check window and coupled about 1 mV into the collapsed VDDP, which the rate
over the window's tail took for drift. The window now ends 15 ns before the
next clock edge, before any input moves, and the same run reads 0.01 mV/ms.

Wake bench stalled without the solver guide
-------------------------------------------

The short sleep that times the inhibit in the wake bench was first left
without the guide, because the array holds no data yet at that point. At
ss_cold, sf_cold and ff_hot that first run had not finished after more than
20 minutes, where the guided run at tt had taken 73 s. The function bench
with unguided releases lost 109 bits at ss_cold after the second wake. The
guide is back across every SLEEP edge, and in the clean-clone run the
function bench kept every bit at every corner. That run also had the 40 us
sleep below, so which change cured the loss was not separated.

Read-disturb scan ran with the precharge on
-------------------------------------------

The read-disturb bench released PRE_N through a kit buffer only 200 ps before
the wordline. Below about 1.1 to 1.3 V that buffer was too slow, and at
1.00 V PRE_N was still near 0 V when the wordline rose, so the lowest steps
of the old scan read with the precharge still on. PRE_N now leads the
wordline by 2 ns, and the scan stops at the first step where PRE_N is under
80 % of the supply as the wordline starts.

Offset built into the drawn amplifier
-------------------------------------

The first drawn column passed DRC and LVS but its sense amplifier had a
29 mV offset at tt with no mismatch. The wire crossing that cross-couples the
PMOS loads ran sab beside the iso line, which switches just before sensing,
so sab saw 0.29 fF to iso against 0.12 fF on sat. Evening out one coupling
capacitor at a time in a copy of the extracted netlist put 27 mV on iso
alone. The crossing is now twisted, each net running half above and half
below the pull-ups with a short metal3 bridge, and the offset without
mismatch is 0.34 mV.

NPC of two gate contacts merged over a drain contact
----------------------------------------------------

KLayout's deck found 32 licon.4_a errors in the bit cell while Magic was
clean. Magic joins the nitride poly-cut areas of two poly contacts closer
than 0.27 um, and the cell's two gate contacts were 0.24 um apart, so the
joined area covered the drain contact between them. They are now 0.28 um
apart.

Pull-up diffusions too close
----------------------------

The two pull-up diffusions of the bit cell were 0.23 um apart on the
diagonal, under the 0.27 um rule. The cell grew from 5.25 to 5.29 um wide.

Phase-sweep raw files named as vectors
--------------------------------------

The first wake and write phase sweeps failed when they wrote their raw
files. ngspice read the index in a name such as wake_phase$&phase.raw as a
vector called phase.raw, so every write stopped with no such variable and
the run was void. The index now goes in braces.

Supply current over the margin with the extracted column
--------------------------------------------------------

The supply current at tt was 288 uA on the schematic, 4 % under the 300 uA
limit, and the goal is 10 % under it with the drawn column. Two attempts so
far: the read wordline now falls from the dummy enable, two gates earlier,
which cut the read swing at tt from 1.55 to 0.66 V, and a read leaves the
loaded write-end chain still. The schematic then drew 272 uA, but the
extracted column, whose wordlines carry three times the estimated wire,
brought it back to 284 uA. The row supply_current_margin stays pending.

To aim a third attempt, the supply bench of the a81d0ca run was rerun at tt
with a 0 V source in each block's supply pins. Over the measured window the
macro drew 305 uA with the Q loads, all but 1.6 uA of it through the headers
onto VDDP: 111.5 uA into the sixteen io cells (which drive Q), 107.5 uA into
the timing block, 67.0 uA into the columns and 18.5 uA into the decoder. No
single net dominates. A count over the flattened schematic, of gate
capacitance from the kit's oxide and of junctions at a rough 1 fF/um2 and
0.1 fF/um, made by a script that is not kept, puts the largest nets that switch in an access at 100 fF for the
latch clocks, 93 fF for the write enable of the 32 write gates, 92 fF for
SAE, 65 fF for the wordline enable, 58 fF for ISO, 53 fF for a wordline, 52 fF
for PRE_N and 16 fF for each of the 32 amplifier nodes, so 14 uA (5 %) needs
several of them resized together, each with its timing rerun.

The third attempt took the two loads of the timing block that carry no signal
of their own. In a scratch copy of b1bf207, `signoff sim signoff/bigkeep16.toml
supply --corner tt` printed 277.9 uA with the six 10 fF capacitors of the
write-end chain removed, which bounds what a write end timed without switched
charge can save. With the gate loads of the dummy enable removed, 72 bits read
wrong, because the dummy path then no longer tracks a real wordline. Neither
load can go further, and the remaining nets of the count above already time
an access, so 270 uA needs a change of architecture, such as a lower-swing
write or fewer bitline pairs switched in each access. The macro keeps its
design, and supply_current_margin stays pending as unmet after three
attempts, at 284.0 uA.

That conclusion was wrong. A write left ISO low, so each amplifier stayed on
its bitlines while the write pair pulled one of them to VSS. The isolation
PMOS passes a low only down to its threshold, so sab sat at 0.77 to 0.94 V
for the whole clock-high phase of every write, and all sixteen sense-output
inverters were half on. ISO now also rises with act on a write, and the
supply current fell to well under the old margin. The margin row now holds
240 uA; its figures are in the note on the full-swing read wordline below.

Wake bench slowed by the 3-sigma cell
-------------------------------------

Once the column was drawn, the wake bench ran past its 45-minute time-out at
three corners, where the function bench still took about 10 minutes. The
wake bench is the one macro bench built on the bench-only variant with the
3-sigma cell, whose threshold shifts are voltage sources in series with the
gates. A read bench on that variant at tt took 224 s of transient analysis,
213 s with every source set to 0 V, 54 s with a plain cell in its place and
100 s with the sparse solver instead of KLU. The sources alone slowed KLU
down, so the benches on the macro variant use the sparse solver.

The sources were the cause. Each gate offset is now a current source across a
1 kOhm resistor, whose loop current never leaves the pair, and the benches on
the variant are back on KLU. At tt the read bench then took 47 s of transient
analysis against 95 s with the sparse solver, with the same figures to 0.4 mV
(`signoff sim` of the read bench, with and without the sparse option, at the
tree of commit 411615a, extracted columns).

Two more changes were made on the way, and their share of the cure was not
measured apart. At the operating point some cells of the fourteen words that
the bench never writes sat balanced with q and qb at 0.72 V, so every cell
now starts from a stored state. The short sleep that times the inhibit came
right after the operating point, and it now follows the writes and a read.
With all three changes the wake bench took 12 to 28 CPU-minutes a corner in
the clean-clone run, still the largest share of CI.

VVSS slower to settle with the drawn column
-------------------------------------------

With the extracted column the function bench failed its settle check at
ss_cold (VVSS still rising at 1.2 V/ms after 20 us of sleep) and at sf_cold
(119 mV/ms). VVSS dipped to -90 mV at the footer cut instead of -20 mV and
then climbed about 30 mV/us instead of 50 mV/us, so it reached its clamp
level near 19 us instead of 10 us at ss_cold. The benches now sleep for
40 us, twice that settling time.

CI over its budget
------------------

The clean-clone run of a81d0ca took 232 CPU-minutes against 140, and the
function and wake benches took 131 of them. Runs of one bench at a time on
this machine found where the time went. The solver guide put a breakpoint
every 0.5 ns for 120 ns after each SLEEP edge, and after each breakpoint the
solver restarts with a short step, so each guided nanosecond cost about nine
time points. The wake bench loaded the macro twice and simulated its short
sleep twice, the power-up bench loaded the macro twice, the write-margin scan
took 41 runs at tt in 20 mV steps, and the sleep bench wrote all sixteen words
through the pins.

The guide is now a 1 V sine at 300 MHz on its own 1 pF capacitor, switched on
by a window across each SLEEP edge, whose truncation error holds every step
there to 0.5 ns or less at about three points a nanosecond. The wake bench
pauses after its short sleep, moves the timed release in place and goes on.
The power-up and phase-sweep benches alter their SLEEP source in place. The
write-margin scan steps 100 mV to the first failure and then 20 mV from the
last written step. The sleep bench stores its words by initial condition. The
offset search stops at a 1 mV bracket, which adds under 0.01 mV to the sigma.
The macro harness enables device bypass.

Run alone at tt, the function bench fell from 551 to 499 s (9971 to 7263 time
points) and the wake bench from 634 to 491 s (9083 to 4052 points). The
function bench still read every word back, and the wake time moved from 32.19
to 32.08 ns. Each guided point costs
more than a point after a breakpoint, so the time fell less than the count.
The write-margin scan at tt took 51 s instead of 231 s and printed the same
1.18 V. The sleep bench at ff_hot kept 3825 of its 7226 points and printed
the same 0.1695 uA. Device bypass shortened the read bench's transient at tt
from 51 to 46 s with the same access time.

A copy of the power block beside the macro, taking the short sleep while the
macro wrote and settled, was tried and dropped. It saved 11 % of the wake run
at tt, but its inhibit ended 0.42 ns before the macro's (21.44 against
21.86 ns), close to the bench's 0.5 ns tolerance, and the cause was not
separated.

With the deck of the a81d0ca run, a 40 ps transient at sf_cold took 709 s of
operating point with the sparse solver and 238 s with KLU. The present wake
bench took 578 s in all at sf_cold, so that cost is gone, and which change
removed it was not separated.

The clean-clone run of 6e464bb, with all of these but device bypass (see the
next note), took 28.4 minutes and 165.5 CPU-minutes, against 44.5 and 232
before. That meets the wall-time budget and the 180 CPU-minutes of CI, but
not the 140 CPU-minutes, so the budget stays pending. The wake and function
benches still take 92 of them.

The third attempt went after the wake bench at ss_cold, which took 16
CPU-minutes against 8 at the other corners. Its transient took 484 s, as
elsewhere, and the rest was the operating point: 62 s of plain Newton steps,
then 482 s of gmin stepping with the sparse solver, against 8 s for an
operating point without the initial conditions. The bench started every cell
with only q set low. With qb set high too, the operating point of that deck
took 119 s in a copy run alone, and `signoff sim signoff/bigkeep16.toml wake
--corner ss_cold` then took 560 s in all instead of 964 s, with the same wake
time (39.33 ns) and settle slopes. Neither skipping the plain Newton steps
(noopiter) nor KLU shortened it further. The same change made the operating
point of the input-timing slice slower, so that bench keeps its one-sided
initial conditions.

The clean-clone run of 0a10b05 then took 192.7 CPU-minutes and 31.8 minutes,
with the model bench (17 CPU-minutes), the flow and two more faults in it. A
sampler of the processes, which missed some of the short runs, put the wake
bench at 54.9 CPU-minutes: the cells held on both sides had cut its operating
point at ss_cold to 8.7 minutes but raised it to 19.8 at sf_cold and 10.7 at
fs_hot. The input-timing slice, which had been sent straight to source
stepping after one run at sf_cold, took 11.3 instead of 8.6, and the sign-off
run noted that one of its operating points came only from ngspice's
transient fallback. That change is undone. The wake bench now starts from its
stored cells and output latches without an operating point (uic), as the
model bench does, and its idle cycles at the start let the periphery come up.
Run alone, it took 373 s at tt, 416 s at ss_cold, 446 s at sf_cold and 391 s
at fs_hot, with the same wake times within 0.03 ns (32.93, 39.33, 35.08 and
40.28 ns).

The clean-clone run of 673b211, with the model bench, the flow, the logic
benches and three faults in it, took 27.7 minutes on 8 cores and 161.8
CPU-minutes, within the 30 minutes and 180 CPU-minutes of CI. The function
bench took 38.9 CPU-minutes and the wake bench 34.0. The 140 CPU-minutes that
the drawn column was to leave were missed after three attempts (232, 165.5,
then 161.8 with about 24 CPU-minutes of new benches and faults in it), and
what remains is access cycles of the extracted macro at five corners, each a
check that stays.

The sleeps with the clock stopped now let the solver take steps of up to
400 ns instead of 50 ns. Run alone at tt from the decks of the 6e464bb run,
the function bench fell from 457 to 425 s of transient (7411 to 6030 points)
and the wake bench from 408 to 376 s (4224 to 3483 points), with the same
wrong-bit count, wake time (32.93 ns) and settle slopes within 1 %. The
points saved lie in the sleeps, which cost about a quarter of an access-cycle
point each, so the time fell less than the count.

The fourth attempt aimed at 150 CPU-minutes with room for new rows. A copy of
the function bench at tt that paused at each stretch of its run (deck of
95136d5) spent 16.5 s on the operating point and the first four cycles, 162 s
on the sixteen writes (about 120 points and 10 s a write), 27.5 s on the first
entry guide and 4.4 and 5.0 s on the two 40 us sleeps. Most of the rest went to
the reads and the guided quiet after each SLEEP edge. A shorter settled sleep
would therefore save little, and the writes and reads are checks. Before the
end of its short sleep the wake bench had spent 40 % of its transient. The
offset search spent over a quarter of each sample reloading the column for
each of its nine runs, the power-up bench solved two operating points at 0 V by gmin
stepping, and the input-timing slice at sf_cold spent about 7 s of each of its
36 runs on the operating point.

These changes keep every check. The offset search alters its drive sources in
place, and each probe after the two bracket ends is the point of the bisection's
grid nearest to the zero of the latch differential read early in the
regeneration, so a sample takes 4 to 6 runs. Each input-timing set-up run also
narrows the hold bracket, which at tt and sf_cold leaves at most one hold run a
direction. The power-up bench starts at 0 V by initial conditions. The solver
guide is three sines a third of a period apart, which keep the same 0.5 ns step
limit with fewer points. The wake bench drops four idle cycles that carried no
check.

Each bench was run alone with ``signoff sim signoff/bigkeep16.toml BENCH
--corner CORNER`` before (95136d5) and after (the commit of each change),
except where the table says that the decks ran by hand from the same netlist,
side by side where it says so. Every run simulates the extracted column. The times are user and system CPU seconds on a
machine shared with other runs, whose load moved single runs by up to 20 %.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Before (s)
     - After (s)
     - After at
     - Figures after, against before
   * - sa_offset, tt
     - 223
     - 100
     - d5aea1f
     - sigma 6.624 against 6.598 mV
   * - sa_offset, fs_hot
     - 225
     - 103
     - d5aea1f
     - every sample the same, sigma 6.688 mV
   * - input_timing, sf_cold
     - 239
     - 152
     - aa332de
     - the same set-up and hold times
   * - input_timing, tt (by hand)
     - 83
     - 48
     - aa332de
     - the same set-up and hold times
   * - powerup, tt
     - 160
     - 148
     - 91e8928
     - VDDP peak 0.1276 against 0.1275 V, wordline peak 64.3 against 65.3 mV
   * - powerup, sf_cold
     - 217
     - 183
     - 91e8928
     - VDDP peak 0.1238 against 0.1249 V, wordline peak the same
   * - function, tt (by hand, side by side)
     - 549
     - 536
     - f3503c0
     - no wrong bit, the same settle slopes, 5735 points against 6030
   * - wake, tt (by hand, side by side)
     - 494
     - 404
     - f3503c0
     - wake 32.85 against 32.93 ns, inhibit 21.72 against 21.73 ns, 3016 points against 3526
   * - wake, sf_cold
     - 582
     - 480
     - f3503c0
     - wake 35.09 against 35.08 ns, inhibit 23.71 against 23.68 ns

At tt 39 of the 40 offset samples were the same. In sample 17 the probe at
7.03 mV lay within microvolts of the flip and resolved low after the runs
before it, where a reloaded column had resolved high, so that sample ended one
cell (0.78 mV) higher. The power-up bench spent about 20 s less outside its
transients at both corners, and its transients moved with the load. At sf_cold
the function bench kept every bit with 6145 points instead of 6427, on a machine
too loaded to compare its time. The timed inhibit of the wake bench ended 0.18 ns
after its edge at tt instead of 0.11 ns, because the short sleep now predicts it
a few picoseconds differently, and the wake time fell by about as much. The
model bench at tt, run only after the guide change, gave errors of 0.18 % in
access and 0.56 % in wake time, against 0.18 % and 0.50 % in the model
results of commit 993276d. The sleep bench at ff_hot, also run only after it,
read every word back and gave the same 0.1695 uA. The largest step inside a
guide window was 0.47 ns in the function and wake runs at tt.

Scaled from the bench times of the clean-clone run of 673b211, these changes
take about 21 CPU-minutes from a CI run, which would then take about 141. Most
of that is the offset search (about 11) and the input-timing and wake benches
(about 3 and 4).

The wake bench on KLU was tried and dropped. Its transient up to the short
sleep took 174.5 s against 161.8 s with the sparse solver, and the rest had not
ended after 11 minutes against 4. Starting the wake bench asleep, so that its
short sleep needs no start cycles and no entry guide, would have saved about a
tenth of its points but moved the entry that the flip rerun compares, so it was
not built.

The replica-bitline read then added its own cost. The read bench moved to a
macro variant whose column 0 holds the read-current 3-sigma cell, and the wake
bench moved to the same variant. On the sparse solver the read bench took 180
to 325 CPU seconds a corner against 84 to 108 before. Two changes took that
back. Each gate offset of the 3-sigma cells is a current source across a
resistor, so the variant benches run on KLU (see Wake bench slowed by the
3-sigma cell), and the read and wake benches store the words that they read by
initial condition instead of writing them. At tt the read bench's transient
fell from 95 to 47 s and the wake bench's from 525 to 243 s with the same
figures, and at sf_cold the wake bench's fell from 729 s (deck of 1131ec1,
before these changes and the wake changes above) to 282 s. A looser solver
tolerance was tried and dropped, because it lost a word (Looser solver
tolerance lost a word).

The clean-clone run of 9d78e81 (`d=$(mktemp -d) && git clone . "$d/clean" &&
cd "$d/clean" && CI=true /usr/bin/time -v bash .ci/run`) took 30.3 minutes and
175.8 CPU-minutes (10380 s user, 168 s system) on this machine, against the
150 CPU-minutes and 30 minutes of the budget. The same decks of 95136d5 took
12 to 40 % longer here than the table of the 673b211 run gives, so that run
would have cost some 195 CPU-minutes here. The ngspice runs took 170.4 of
them: function 51.5, wake 23.1, model 22.5, power-up 14.2, read 10.2 and the
sleep bench with its fault 13.8. Each of the 34 macro runs spends about 45 s
loading the macro before it simulates, some 25 CPU-minutes in all, and the
function bench's sixteen writes and reads through the pins are checks. Starting
the sleep, supply and function benches from initial conditions instead of an
operating point, as the read bench now does, would save an estimated 6 to 10
CPU-minutes, which does not reach 150. After the read bench moved to initial conditions, the
clean-clone run of aa2455d took 30.6 minutes and 168.8 CPU-minutes (9951 s
user, 176 s system). The budget stays pending, unmet after three attempts at
150 (the searches and the solver guide, KLU and stored words for the variant
benches, and the looser tolerance), at 168.8 CPU-minutes.

With the sleep floor, the clean-clone run of 3719f67 took 30.2 minutes and
174.8 CPU-minutes (10320 s user, 167 s system). The read bench, which now
starts asleep and wakes before its reads, took 3.5 CPU-minutes more than in
the run of aa2455d, and the function and model benches 3.3 more each, while the
wake and sleep benches took 0.8 less. The run of 136f05b, whose benches
differ only in the check of each run's DC start, took 26.5 minutes and 155.8
CPU-minutes (9196 s user, 153 s system), so the load on the machine moves a
whole run by some 10 %. The clean-clone run of f0422b6, whose benches are
those of 136f05b, took 32.6 minutes and 187.2 CPU-minutes (11007 s user,
223 s system). The budget stays pending at its best figure, 155.8
CPU-minutes.

Device bypass changed a marginal start
--------------------------------------

With device bypass enabled, the read bench at sf_cold with two mismatch
samples failed sample 1: its first write, at the second rising edge, made no
access, so word 0 read back wrong. Without bypass the same sample wrote and
read correctly, with the figures of the earlier record. At sf_cold the
operating point of the macro benches is not the steady state with SLEEP low:
VDD sits at 1.32 V behind its 1 ohm feed and HOLD at 0.65 V, so HOLD and the
access inhibit start high and fall about 15 ns into the run. In the nominal
run the CE latch input rose 0.2 ns before the latch closed at that edge, and
in sample 1 with bypass it rose after. Bypass is dropped, and every macro
bench now starts with four idle cycles, so the first access comes 30 ns after
the inhibit lifts. The flip reruns (commit 90d3de1) and the wake-phase record
(36c316f) ran with bypass and one idle cycle, and the sleep-phase record
(d3b89d0) without bypass and with four.

Wake bench timed a release that was not the worst
-------------------------------------------------

The wake bench released SLEEP so that the inhibit ended 1 ns after a rising
edge, taken as the worst phase. ``make wake-phase`` at commit 36c316f found
the longest wake at fs_hot, 40.09 ns, where the inhibit ended 0.13 ns after
the edge, 1.0 ns longer than where it ended 1.2 ns after, because the wake
time falls by 1 ns for each nanosecond that the inhibit ends later after the
edge that it misses. The bench now targets 0.15 ns after the edge and fails
if that edge still starts an access. In the clean-clone run of 6e464bb the
inhibit ended 0.11 to 0.34 ns after the edge at the five corners.

Read differential spread under mismatch
---------------------------------------

With mismatch at sf_cold the bitline differential at SAE fell to a third of
its nominal value in some rows, because the read wordline is a runt pulse
(about 1.05 V of 1.62 V and 0.13 ns wide at half supply) since the read kill
moved to the dummy enable, and its height follows the mismatch of each row's
driver. The least figure, 52.9 mV, is still 8.4 offset sigmas, and no read
failed, but no fix is built: a longer or stronger read pulse costs supply
current, which is already over its margin. See the design review, R15.

Sequencer closed Q on a read it had taken
-----------------------------------------

The first sequencer gated Q with ready. A read that the host issued in the
cycle of its sleep request is taken at the edge where ready falls, and its word
arrives in the drain cycle that follows, when the gates were already shut, so
the host read 0. The sequencer testbench around the model caught it (27 failed
checks, for example a read of word 5 that gave 0000 instead of f096). The Q
gates now have an enable flop of their own, which stays high through the drain
cycle and falls as SLEEP rises.

Planted fault that left its row unmeasured
------------------------------------------

The first circuit fault aimed at the model took the read wordline end from the
access phase instead of the dummy enable. The wordline then never rose, every
read failed, and the read bench gave no bitline differential at all. The
sign-off run counts such a row as not measured rather than failed, so the
fault check failed in the clean-clone run of 0a10b05. A fault must move the
row's figure past its limit while the bench still measures it. The fault now
gives the wordline drivers the 2 um pull-up of the wordline enable inverter
instead of 3 um. At ss_cold the differential then fell from 328 to 61.5 mV,
with every read still correct. The same run shows how steeply the
differential depends on the driver's strength, which adds to R15.

Full-swing read wordline over the supply margin
-----------------------------------------------

The first replica-bitline cut let the read wordline rise to the full supply
and ended it from a replica bitline of four cells, through a NAND2, the
wordline enable's NAND3 and inverter, the row gate and the driver. In
`signoff sim` runs of the product macro at tt, the read wordline stayed up
0.53 ns at half supply, every discharged bitline fell to 0 V, and the supply
bench drew 258.1 uA against the 240 uA margin. At sf_cold a later cut with a
faster kill peaked at 93.4 % of VDDP, because the 3 um driver left the
wordline on a slow exponential tail.

Four changes brought the supply to 236.9 uA (`signoff sim
signoff/bigkeep16.toml supply --corner tt` at commit dc75485, extracted
column). The replica has eight discharging cells and a skewed detector, so it
crosses half supply about 50 ps after the dummy wordline. The detector also ends the dummy
wordline, whose always-on clamp had drawn against its driver for the rest of
the clock-high phase of every access (a fault built from this draws 251.1 uA).
The read kill is a NOR on the replica bitline that enters the wordline enable
NOR directly, and the row gates are smaller, so wlen carries less charge. The
write end uses three current-starved stages instead of six inverters loaded
with 10 fF each. The 1.5/6 um driver brings the wordline to 97 to 100 % of
VDDP at every corner, and it stays at half supply for 0.35 ns at tt.

Wordline enable stuck after the first write
-------------------------------------------

A first netlist of the NOR wordline enable named its new inverter's output
act_n, a node that already existed as the access NAND's output. The two
drivers fought, act stayed high after the first write, and no later access
started (read bench at tt: only the write at 45 ns ran). The inverter's
output is now act_b.

Looser solver tolerance lost a word
-----------------------------------

To save CPU time, reltol 2e-3 was tried in the macro harness in place of the
default 1e-3. The function bench at tt kept every bit in 353 s of transient
analysis against 450 s, with 4244 time points against 5676. The wake bench at
sf_cold on the same harness then read 0xaaab instead of 0x5555 after the wake:
row 0 of all fifteen drawn columns had changed state, while the schematic
column 0 kept its bit (`signoff sim` of copies of the two decks that included
the changed harness, at commit 411615a, extracted columns). The harness keeps
the default tolerance.

Operating point that dropped a stored word
------------------------------------------

Once the read bench stored its words by initial condition, `make
read-mismatch` at commit 045c3f5 lost one of its 20 samples at sf_cold. In
sample 12 column 2 discharged BL on every read, so Q2 never showed the 1 that
row 0 held. The run's log shows that dynamic and true gmin stepping and source
stepping all failed, and the solver's fallback left that cell's initial
condition unenforced. The read bench now starts from initial conditions of
every cell and output latch without an operating point, as the wake bench
does, and the record was rerun.

Retention bias that cost twenty times the leakage
-------------------------------------------------

The long-channel PMOS bias that settled VVSS within microseconds (see Rails
still moving when the bench woke the macro) drew 0.169 uA at ff_hot, about
twenty times the leakage of the array, header and footer, so a lane paid it
for every idle second only so that a bench could wake the macro after 40 us.
The bias is gone, and VVSS settles where the diode clamp sinks what the array
leaks. The benches no longer wait for it. Each starts asleep at the DC
solution of the sleeping macro, which puts VVSS at 139 mV at ff_hot and
256 mV at ss_cold (`signoff sim` of the sleep bench at commit 533a426), and
the sleep bench at ff_hot then gave 0.0081 uA with the clock stopped
(commit 4a2ac00).

Operating point with balanced cells
-----------------------------------

Guided by a .nodeset on both nodes of every cell, the DC solution of the
sleeping macro at ff_hot came from dynamic gmin stepping with 40 cells at
1.24 V on both nodes, VVSS at 0.62 V and 61 uA from the pin. A held initial
condition on both nodes would pin the low node at 0 V, below the virtual
ground. The benches now hold only each cell's high node at VDD while the
solution is found, where its pull-up keeps it in sleep, and the low node
settles at VVSS. The solution then put every cell in its state at 2.5 nA.

A preset of VVSS alone that did not settle
------------------------------------------

The function bench enters its sleeps inside accesses, so it cannot start
them at a DC solution. It holds the floating nets at the levels that its own
settled start gave, sampled at t = 0, for 1 us of each sleep, and then lets
them go for 4 us. With VVSS alone held, VVSS fell 0.46 mV/us at ss_cold after
release, because the bitlines and the amplifier nodes behind the isolation
devices were still discharging from their levels before the sleep, and the
bench's settle check failed (`signoff sim` of the function bench at ss_cold,
commit 533a426 with its stimulus). With VVSS, the 32 bitlines and the 32
amplifier nodes held, the rails moved 6 mV/ms at ss_cold and ff_hot at the
end of each sleep, against the 100 mV/ms of the check, and every word was
read back (commit 23836cf).

Sources that stalled the solver
-------------------------------

To read the parts of the sleep current, the sleep bench was first run on a
variant of the top in which each block's VDD passes through a 0 V source.
With KLU the whole bench at ff_hot had not finished after more than 20
CPU-minutes, against about 6 minutes on the product top, and a deck of the
variant with only its 2 us sleep was still in that sleep after more than two
CPU-minutes, where the product top ran it in 1.3 s of transient. Saving the
drain currents of the power devices as device parameters made the full bench
run past 11 CPU-minutes too, and that run was stopped. The CI sleep bench stays on the product top, and the
parts come from a separate run of the rails variant with the sparse solver,
which ran its 2 us sleep in 2.3 s (`make sleep-parts`).

Sleep current that was mostly gmin
----------------------------------

Without the bias, the sleep-parts record at commit 4a2ac00 gave 1.24 nA at
ss_cold and 1.54 nA at tt, little below the 8.1 nA at ff_hot. ngspice puts
its gmin of 1e-12 S across every junction, some 3000 in the array, and the
same deck with gmin at 1e-15 S gave 22 pA at ss_cold and 6.6 nA at ff_hot.
The sleep bench and the sleep-parts deck now set gmin to 1e-15 S, as the
devices bench does, so that their figures are the leakage of the macro.

Model sleep current under the bench at 25 C
-------------------------------------------

The model bench fits the sleep current at each corner from two DC solutions
of the sleeping macro, at the corner's temperature and 30 C nearer the middle
of the range. At ff the fit at 85 and 55 C gives a doubling every 14.6 C and
meets the sleep bench within 0.1 % at both, but it gives 0.384 nA at 25 C
against the bench's 0.590 nA (`make model-records`, runs at commit 71abf12).
The leakage does not double at one rate from 25 to 85 C, so a two-point
exponential holds only near its points. The record keeps the check as
failed. A third temperature, or a fit form with a second term, would be the
fix.

Hold margin from a DC sweep
---------------------------

The first hold-margin deck swept the noise on both inverter inputs of the
cell in a DC sweep. Under the sign-off settings the sweep fell back to gmin
stepping at 814 of its 9001 points, the cell jumped between its states, and
it flipped at 0.441 V instead of 0.643 V (tt, VVSS 0.19 V). With three cells
in one sweep, one cell's flip forced gmin stepping that scrambled the others.
The sensitivity bench and the hold-margin deck now ramp the noise in a
transient at 10 mV/us, which gave 0.6432 V, and 0.6434 V at 1 mV/us.

Weak cell flipped by the read bench's start
-------------------------------------------

The clean-clone CI run of 06cecbe failed the read rows at ss_cold: every read
of row 0 returned 0 in bit 0, while the other fifteen columns read right. The
read bench started from initial conditions of the stored cells with every
other node at 0 V and no operating point, and the read-current 3-sigma cell
of column 0 came out of that start holding the opposite bit. The only circuit
change since the last passing run was the removal of the bias, whose five
gates had loaded cut_n, and how the start flipped the cell was not traced.
The read bench now starts asleep at
the DC solution of the sleeping macro, with the high node of each stored cell
held while it is found, and wakes before its reads, as the wake bench does. At
ss_cold and tt it then gave the differentials of the last CI run (501.9 and
481.4 mV, 618.8 and 584.7 mV, `signoff sim` at commit 3719f67).
