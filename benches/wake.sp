bigkeep16 wake time
.include ../build/variants/bigkeep16_wake.sp
.include harness.sp
.include ../build/stimulus/wake.sp

* store the words
* SLEEP is high from the start, so the run begins at the DC solution of the
* sleeping macro. Rows 0 and 1 hold the retained word and its inverse, and every
* other cell holds q low. Only the high node of each cell is held while that
* solution is found, so the low node settles at VVSS.
.include ../build/variants/cells_wake.sp

* power block copy that times the inhibit
* It starts asleep with the macro and is released first, through a driver of its own.
.include ../build/variants/power_probe.sp
xdrive_probe probe_sleep_in 0 0 vdrv vdrv probe_sleep sky130_fd_sc_hd__buf_2
xprobe probe_sleep vdd 0 probe_inh probe_hold power_probe

* half-supply reference for the measures, on the driver supply
rhalf_top vdrv half 100k
rhalf_bottom half 0 100k

.control
set num_threads=1
set filetype=binary

* time the inhibit on the copy
* The run pauses once the copy's inhibit has ended, moves the macro's release and
* goes on, so the macro is loaded and its operating point solved once. wake_check
* fails if the inhibits of the copy and the macro differ.
let sleep_points = @vsleep[pwl]
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(sleep) v(clk) v(half) v(xdut.inh) v(xdut.sae) v(xdut.vvss) v(xdut.vddp) v(probe_sleep) v(probe_inh)
let pause_at = probe_end
stop when time > $&pause_at
run
rusage trantime
if time[length(time) - 1] < probe_end
  echo "Error: the run ended before the copy's inhibit"
  quit 1
end
meas tran sleep_fall when v(probe_sleep)=v(half) fall=1 from=$&probe_release
meas tran inhibit_end when v(probe_inh)=v(half) fall=1 from=$&probe_release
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
write wake_inhibit.raw v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(sleep) v(clk) v(half) v(xdut.inh) v(xdut.sae) v(xdut.vvss) v(xdut.vddp) v(probe_sleep) v(probe_inh)
.endc
.end
