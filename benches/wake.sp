bigkeep16 wake time
.include ../build/variants/bigkeep16_read3s.sp
.include harness.sp

* solver
* The gate sources of the 3-sigma cell slowed KLU down about threefold in this
* macro (a read bench on the same netlist at tt took 224 s with KLU and 100 s
* with the sparse solver), so the benches on it use the sparse solver.
.option sparse
.include ../build/stimulus/wake.sp

* start every cell from a stored state
* The bench writes only two words, so without this the other cells would sit
* balanced from the operating point through both sleeps.
.include ../build/variants/cells_cleared.sp

* half-supply reference for the measures, on the driver supply
rhalf_top vdrv half 100k
rhalf_bottom half 0 100k

.control
set num_threads=1
set filetype=binary

* time the inhibit on the short sleep after the first writes
* The always-on delays alone set it, and their ramps are settled after 1 us of
* sleep as after the full sleep, so a run that stops after the short sleep stands
* in for a full first run. wake_check fails if the two inhibits differ.
save v(sleep) v(half) v(xdut.inh)
let stop = probe_end
tran 20p $&stop 0 50n
rusage trantime
write wake_probe.raw v(sleep) v(half) v(xdut.inh)
meas tran sleep_fall when v(sleep)=v(half) fall=1 from=$&probe_release
meas tran inhibit_end when v(xdut.inh)=v(half) fall=1 from=$&probe_release
let inhibit = inhibit_end - sleep_fall
let lag = sleep_fall - probe_release

* release so that the inhibit ends 1 ns after a rising edge, just after the CE latch closes
let target = edge_release + ceil((t_release_first + lag + inhibit - edge_release) / period) * period + 1e-9
let moved = target - inhibit - lag
echo "wake: release at $&moved"
alterparam t_release = $&moved
reset
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(sleep) v(clk) v(half) v(xdut.inh) v(xdut.sae) v(xdut.vvss) v(xdut.vddp)
run
rusage trantime
write wake_inhibit.raw v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(sleep) v(clk) v(half) v(xdut.inh) v(xdut.sae) v(xdut.vvss) v(xdut.vddp)
.endc
.end
