bigkeep16 datasheet
===================

bigkeep16 is a 16-word by 16-bit synchronous SRAM hard macro for SKY130 with a
retention sleep mode. It holds per-lane equalizer coefficients and lane
settings in an optical-link transceiver, where a lane may sit idle for long
stretches. In sleep the periphery supply is cut and the array ground floats up
to a clamped virtual ground, so every bit is kept at a fraction of a
microampere. After wake, the first read is correct within ten clock cycles at
100 MHz when you drive the macro through the sleep sequencer.

The macro is built from the kit's 1.8 V devices. The array is 16 by 16 6T
cells. Each column has a three-PMOS precharge and equalize, an NMOS write
pair and a latch sense amplifier with PMOS bitline isolation. A static NAND
decoder drives inverter wordline drivers, and an always-on clamp holds each
wordline low in sleep. A dummy wordline and a replica bitline time the
read wordline and the sense amplifier. The always-on power block sequences the footer, the diode clamp and the
two-step header.

Block diagram
-------------

::

   VDD --+-- always-on: cell pull-ups, sleep delays, access inhibit, hold,
         |              wordline clamps
         +-- small header --+
         +-- main header ---+-- VDDP: latches, timing, decoder, drivers,
                                      precharge, sense amplifiers, I/O

   CLK --> clock buffer --> access phase --> wordline enable --> row gates, drivers
                                         +--> dummy enable --> dummy wordline
   dummy wordline --> 8 replica cells --> replica bitline --+--> read wordline end
                                                            +--> ISO, SAE (inverter chain)
   A[3:0] --> address latch --> predecode --> 16 NAND3 --> 16 drivers --> WL[15:0]
   D[15:0] --> data latch --> write gating --> write pair of each column
   16 columns: 16 cells, precharge, write pair, sense amplifier --> output latch --> Q[15:0]
   VVSS --> footer and diode clamp --> VSS
   SLEEP --> access inhibit at once --> entry delay --> footer and headers off, hold

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - Clock, 100 MHz. Every access starts at its rising edge.
   * - CE
     - input
     - Access enable, taken at the rising edge.
   * - WE
     - input
     - 1 writes D, 0 reads.
   * - A[3:0]
     - input
     - Word address.
   * - D[15:0]
     - input
     - Write data.
   * - Q[15:0]
     - output
     - Read data, valid at most 6 ns after the rising edge of a read. Writes
       and idle cycles leave Q unchanged. Q is low in sleep, and after wake
       and power-up it stays low until the first read.
   * - SLEEP
     - input
     - 1 enters retention sleep. It may change at any time against CLK.
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, -40 to 85 C.

Every input may change at the rising edge at the pins, because each input
latch delays its data past the latch clock. The set-up and hold times are
given under Input timing.

Operation
---------

Read
~~~~

While CLK is low the bitlines are precharged and the input latches are
transparent. At the rising edge the latches close, the precharge is released
and the addressed wordline rises to the full supply. The same edge starts a
dummy decoder and driver, whose dummy wordline is loaded like a real one and
turns on eight replica cells. They discharge a replica bitline, loaded like a
real one, eight times as fast as a cell discharges its bitline. One detector on
the replica bitline ends the read wordline, and a second one starts an
inverter chain that isolates the bitlines from the amplifiers and then fires
them. The wordline length therefore follows the cell current at every corner. The output latch takes the
amplifier's result only in a read, and Q changes once, from the previous read
data to the new word. When CLK falls, the amplifiers are disabled and the
precharge starts again.

::

   CLK   ____/‾‾‾‾‾‾‾‾‾‾\__________/‾‾‾‾‾‾‾‾‾‾\____
   CE    ==X  1          X===========================
   WE    ==X  0          X===========================
   A     ==X  addr       X===========================
   Q     ========== old ==X  mem[addr]  ==============
             |<- access ->|

Write
~~~~~

WE high at the rising edge writes D into the addressed word. The write pair
pulls one bitline of each column low while the wordline is high, and the
wordline is held for three more current-starved stages than in a read before
it ends. The amplifiers are isolated from the bitlines for the whole write, and
they and the output latch stay idle, so Q keeps the last read data.
A cycle with CE low does nothing and also leaves Q unchanged.

Sleep entry
~~~~~~~~~~~

Lower CE for the rising edge before you raise SLEEP (the sequencer does
this). SLEEP first raises the access inhibit, which blocks a new access at the
CE latch, while an access that is already latched runs to its self-timed end.
After an always-on entry delay the footer and both headers turn off, VDDP is
pulled to VSS, VVSS floats up to where the diode clamp sinks what the array
leaks, and Q is cleared. No bias current flows, so at cold corners VVSS takes
milliseconds to get there. The bitlines float, and each wordline is held
low by its clamp. A running clock costs nothing in sleep, because no always-on
gate is clocked.

Wake
~~~~

Lower SLEEP. The footer pulls VVSS back to VSS, the small header turns on,
and the main header follows after an always-on delay, which limits the inrush
current. The access inhibit ends after a second always-on delay, 21.7 ns after
SLEEP falls at tt and at most 33.3 ns in every corner and crossing run. The CE
latch and the output latch are cleared while the inhibit holds, whatever level
CLK has, so an access needs a clock low phase after the inhibit ends, and Q
stays low until the first read. A read taken while the inhibit holds is
dropped and leaves Q low, and a write is dropped.

::

   SLEEP  ‾‾‾‾‾\________________________________________________
   inhibit ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________
   VDDP   _______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   CLK    _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_
   Q      ____________________________________________X data ===
                                 first edge after the ^ access

Power-up
~~~~~~~~

You may ramp VDD from 0 V with SLEEP low or high. The always-on delays start
the macro with the inhibit raised, so the first access after the inhibit ends
is correct. With SLEEP high the periphery stays off and no wordline rises,
even if accesses are issued during the ramp.

Sleep sequencer
---------------

The sequencer (rtl/sequencer.sv) sits between your logic and the macro. It
passes A, D and WE straight through, gates CE with ready, isolates Q with AND
gates, and drives SLEEP, ready and the gates' enable from flops of their own.
The enable is low in sleep and during the wake count, and stays high through
the cycle in which CE drains, so a read taken at the edge where ready falls
still returns its word.

.. list-table::
   :header-rows: 1
   :widths: 16 10 60

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - Clock of the macro, and an asynchronous reset (low) that leaves the
       macro asleep.
   * - sleep_req
     - input
     - 1 requests sleep, 0 requests wake.
   * - host_ce, host_we, host_a, host_d
     - input
     - Access inputs from your logic.
   * - host_q
     - output
     - Q of the macro, 0 from the edge where SLEEP rises until ready.
   * - ready
     - output
     - 1 while accesses reach the macro.
   * - mem_ce, mem_we, mem_a, mem_d, mem_sleep
     - output
     - To CE, WE, A, D and SLEEP of the macro.
   * - mem_q
     - input
     - From Q of the macro.

When sleep_req rises, ready falls at the next rising edge, so CE is low for
the following edge, and SLEEP rises at that edge. If sleep_req falls again in
that cycle, ready returns without a sleep. When sleep_req falls during sleep,
SLEEP falls at the next rising edge and ready rises three rising edges later
(WAKE_CYCLES = 3), so the first access reaches the macro at the fourth edge,
40 ns after SLEEP fell. That edge must come after the latest end of the
inhibit plus the CE set-up time, counted from the sequencer's own SLEEP edge:
a clock-to-pin delay of at most 1 ns, the inhibit's latest end of 33.3 ns and
a CE set-up of at most 1.1 ns give 35.4 ns, which the fourth edge covers and
the third (30 ns) does not. In the sequencer's testbench around the model, the
first read after a wake request returned its word six cycles after the
request, against the ten that the specification allows.

Electrical characteristics
--------------------------

The transistor figures come from one run of the project's checks (``make
check``) on a clean clone of commit 136f05b, in which every macro bench
simulates the extracted column in place of the column schematic, while the
timing, replica, decoder, io and power blocks are schematic with estimated wire
loads. The read and wake benches place a schematic copy of the column, with the
drawn column's wiring, as column 0, which holds the read-current 3-sigma cell,
and the wake bench places another as column 1, which holds the retention
3-sigma cell.
The model figures come from the model bench of the same run. The corners are
tt (1.80 V, 25 C), ss_cold (1.62 V, -40 C, slow R and C), ff_hot (1.98 V,
85 C, fast R and C), sf_cold (1.62 V, -40 C) and fs_hot (1.62 V, 85 C). An
empty cell is a corner at which the figure is not measured.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 10 10 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Source
   * - Read access time, clock to Q (ns)
     - at most 6
     - 1.371
     - 2.164
     - 1.019
     - 1.854
     - 1.713
     - extracted column
   * - Read access time, model (ns)
     -
     - 1.371
     - 2.175
     - 1.036
     - 1.792
     - 1.693
     - model
   * - Bitline differential at SAE (mV)
     - at least 90
     - 619
     - 502
     - 687
     - 452
     - 567
     - extracted column
   * - Bitline differential at SAE, read-current 3-sigma cell (mV)
     - at least 90
     - 585
     - 481
     - 653
     - 433
     - 505
     - schematic column 0
   * - Read wordline peak (% of VDDP)
     - at least 95
     - 99.5
     - 98.7
     - 99.5
     - 97.6
     - 100.3
     - extracted column
   * - Offset sigma, 40 samples (mV)
     - at most 12
     - 6.62
     - 6.45
     - 6.47
     - 6.30
     - 6.69
     - extracted column
   * - Read-disturb VDDmin, 3-sigma cell (V)
     - at most 1.45
     - 0.86
     - 1.06
     - 0.68
     - 1.08
     - 0.84
     - schematic, bound
   * - Write VDDmin, 3-sigma cell (V)
     - at most 1.40 (stretch)
     - 1.18
     - 1.30
     - 1.06
     - 1.30
     - 1.14
     - schematic
   * - Sleep current (uA)
     - at most 1.5
     -
     -
     - 0.0066
     -
     -
     - extracted column
   * - Sleep release to a correct read, read-current and retention 3-sigma cells (ns)
     - at most 100
     - 32.7
     - 39.6
     - 33.9
     - 35.4
     - 40.5
     - extracted column
   * - End of the access inhibit after SLEEP falls (ns)
     -
     - 21.76
     - 27.39
     - 22.97
     - 23.69
     - 28.76
     - extracted column
   * - Wake time, model, nominal cell (ns)
     -
     - 25.0
     - 32.5
     - 26.5
     - 28.1
     - 32.8
     - model
   * - Supply current, inverting checkerboards (uA)
     - at most 300
     - 236.9
     -
     -
     -
     -
     - extracted column
   * - Function bench, wrong bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted column
   * - Power-up with SLEEP high, highest VDDP (V)
     - at most 0.3
     - 0.068
     - 0.081
     - 0.046
     - 0.088
     - 0.044
     - extracted column

Read-disturb VDDmin is a bound. No step of the scan lost the 3-sigma cell's
data at any corner or wordline rise time (50 ps, 250 ps and 1 ns), and every
scan ended at its floor, the first supply at which the bench's kit buffer no
longer raises PRE_N to 80 % of the supply as the wordline starts. Write VDDmin
is set by the self-timed wordline, not by the cell. The wake time runs from
SLEEP falling to the first read that returns the retained word of the
read-current 3-sigma cell, at the release phase that makes it longest. The model's wake time is
taken on the nominal cell at a release that ends the inhibit in the middle of
a clock low phase, so it is shorter than the transistor wake bench's.

Input timing
~~~~~~~~~~~~

Every input passes through a kit buffer with 200 ps edges. The set-up time is
the latest change before the rising edge that is still taken, and the hold
time the earliest change after it that is still ignored, both at the pins and
found by bisection to 20 ps on a slice of the macro (transistor, same run). A
negative hold time means that the input may change that long before the edge
and still be ignored, so your logic may change every input at the rising edge.

.. list-table::
   :header-rows: 1

   * - Input
     - Time (ps)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - CE
     - set-up
     - 543
     - 1064
     - 376
     - 844
     - 723
   * - CE
     - hold
     - -277
     - -460
     - -206
     - -359
     - -446
   * - WE
     - set-up
     - 509
     - 994
     - 353
     - 809
     - 654
   * - WE
     - hold
     - -230
     - -378
     - -170
     - -300
     - -399
   * - A
     - set-up
     - 486
     - 971
     - 329
     - 774
     - 631
   * - A
     - hold
     - -207
     - -367
     - -159
     - -276
     - -375
   * - D
     - set-up
     - 449
     - 935
     - 306
     - 727
     - 607
   * - D
     - hold
     - -196
     - -343
     - -135
     - -276
     - -352

Plots
-----

The first five plots are made by doc/plots.py from the run folder of the same run.

.. image:: corners.png
   :alt: Access time and bitline differential at the five corners

.. image:: read_waveform.png
   :alt: A read at tt

.. image:: wake_waveform.png
   :alt: Wake at fs_hot with the 3-sigma cell

.. image:: offset_histogram.png
   :alt: Offset of the sense amplifier, 40 samples a corner

.. image:: read_vddmin.png
   :alt: Read-disturb VDDmin against wordline rise time

The sleep current over temperature comes from the model, fitted to two DC
solutions of the sleeping macro at ff and 1.98 V (85 and 55 C) and checked
against the sleep bench at 25, 55 and 85 C (``make model-records``, runs at
commit 71abf12, extracted column). The bench gives 0.59, 1.60 and 6.64 nA. The model meets it
within 0.1 % at 55 and 85 C and gives 0.38 nA at 25 C, 35 % under, because the
leakage does not double at one rate over that range. The plot is made by the
records script of the model (Timed model records).

.. image:: model_sleep.png
   :alt: Sleep current over temperature at ff and 1.98 V

Using the model
---------------

model/bigkeep16.sv has the macro's pins and runs in any SystemVerilog
simulator (it is checked with Icarus Verilog 13, ``iverilog -g2012``). Its
access time is built from block figures. The read wordline rises to the full
supply, so the cell's read current and the bitline load give the bitline
slope. The window runs from the wordline rise to the earlier of its end, which
the replica detector sets, and isolation. The latch nodes take the bitline
swing over that window only down to the level that the isolation devices pass,
the amplifier regenerates from that differential with one time constant after
SAE, and the output stage adds its delay. A read whose differential is below
the stated offset margin (six offset sigmas of 6.7 mV, the largest sigma of
the CI run) returns X. A read inside the wake window or while SLEEP is high
returns X, and a write there is dropped. The wake window ends a CE set-up time
after the inhibit ends. Set-up and hold of CE, WE, A and D are checked at
every rising edge, and a violation makes that access X. The model also keeps
the supply charge of its reads, writes and idle or sleep current in
``charge_pc``.

The model bench characterises the figures at every corner and compares the
model with the transistor macro on one pin sequence. In the runs of commit
7284723 (``signoff sim signoff/bigkeep16.toml model --corner CORNER``,
extracted column), its access time lies within 2.5 % and its wake time within
0.7 % of the transistor figures at the five corners (limit 15 %), and its
differential lies 2 to 20 % above the transistor one. The set-up and hold
figures that it characterises are delays through the latches, not the
bisection at the pins of the Input timing table. Against that table (clean-clone
run of 136f05b, extracted column), the set-up figures of the runs of 7284723
(extracted column) are 28 to 221 ps shorter, most for WE at fs_hot (433
against 654 ps), at every corner and input but CE and D at sf_cold, where they
are 23 and 26 ps longer. Their hold figures are 12 to 109 ps less negative
than the table's. By these figures the model's set-up check can pass an input
that the macro does not take (no replay has shown one): time your inputs to the
set-up and hold times of the Input timing table, not to the model's checks.

The built-in figures are the typical corner. To simulate another corner, pass
the parameter file that the model bench writes at that corner::

   vvp sim.vvp +bigkeep16_params=build/signoff/bigkeep16/spec/model/ss_cold/params.txt

Each line of that file is a figure name and its value, and an unknown name
stops the simulation.

Layout
------

The column (sixteen cells, precharge, write pair and sense amplifier) is drawn
in Magic from the kit's device generators. It measures 5.38 um by 37.32 um
(200.75 um2), with a bit cell of 5.29 um by 1.60 um. The input pair of the
amplifier is common-centroid, and the PMOS pair and the isolation pair are
symmetric. The extraction gives 7.75 fF on BL and 7.87 fF on BLB.

.. image:: column_layout.png
   :alt: Layout of the drawn column
