bigkeep16 wake time
.include ../build/variants/bigkeep16_current3s.sp
.include harness.sp
.include ../build/stimulus/wake.sp

* start every cell from a stored state
* Rows 0 and 1 hold the retained word and its inverse, and every other cell
* holds q low, because a cell left to the start would sit balanced.
.include ../build/variants/cells_wake.sp

* half-supply reference for the measures, on the driver supply
rhalf_top vdrv half 100k
rhalf_bottom half 0 100k

.control
set num_threads=1
set filetype=binary

* time the inhibit on the short sleep after the first writes
* The always-on delays alone set it, and their ramps are settled after 1 us of
* sleep as after the full sleep, so the short sleep stands in for the full one.
* The run pauses after it, moves the timed release and goes on, so the macro is
* loaded and its operating point solved once. wake_check fails if the inhibits
* of the two sleeps differ.
let sleep_points = @vsleep[pwl]
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(sleep) v(clk) v(half) v(xdut.inh) v(xdut.sae) v(xdut.vvss) v(xdut.vddp)
let pause_at = probe_end
stop when time > $&pause_at
run
rusage trantime
if time[length(time) - 1] < probe_end
  echo "Error: the run ended before the short sleep"
  quit 1
end
meas tran sleep_fall when v(sleep)=v(half) fall=1 from=$&probe_release
meas tran inhibit_end when v(xdut.inh)=v(half) fall=1 from=$&probe_release
let inhibit = inhibit_end - sleep_fall
let lag = sleep_fall - probe_release

* release so that the inhibit ends 0.15 ns after a rising edge, just after the CE latch closes
* The release phase sweep at fs_hot found the longest wake where the inhibit ended
* 0.13 ns after an edge, 1.0 ns longer than where it ended 1.2 ns after. The two
* points of the SLEEP source that carry the release edge move together.
let target = edge_release + ceil((t_release_first + lag + inhibit - edge_release) / period) * period + 0.15e-9
let moved = target - inhibit - lag
echo "wake: release at $&moved"
if abs(sleep_points[t_release_index] - t_release_first) > 1e-12
  echo "Error: point $&t_release_index of the SLEEP source is not the release"
  quit 1
end
let moved_points = sleep_points
let second = t_release_index + 2
let moved_points[$&t_release_index] = moved
let moved_points[$&second] = moved + 0.2e-9
alter @vsleep[pwl] = moved_points
delete all
resume
rusage trantime
write wake_inhibit.raw v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(sleep) v(clk) v(half) v(xdut.inh) v(xdut.sae) v(xdut.vvss) v(xdut.vddp)
.endc
.end
