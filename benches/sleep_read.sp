bigkeep16 sleep into a read
.include ../build/variants/bigkeep16_read3s.sp
.include harness.sp
.include ../build/stimulus/sleep_read.sp

* phases of SLEEP after the rising edge, in ns
* A run covers phase_count phases of the list from entry phase_first on, so the
* sweep can run in parts.
.param phase_count=6
.param phase_first=0
.csparam phase_count={phase_count}
.csparam phase_first={phase_first}

.control
set num_threads=1
set filetype=binary

* Each phase moves the two points of the SLEEP source that carry the entry edge in
* place and runs the whole sequence again, so the macro is loaded once. The loop
* state lives in the const plot, which survives destroy.
setplot const
let sleep_points = @vsleep[pwl]
if abs(sleep_points[t_sleep_index] - t_sleep_first) > 1e-12
  echo "Error: point $&t_sleep_index of the SLEEP source is not the entry"
  quit 1
end
let second = t_sleep_index + 2
let done = 0
let skipped = 0
foreach phase 0.2 0.5 0.9 2 4 6
  setplot const
  if skipped < phase_first
    let skipped = skipped + 1
    continue
  end
  if done >= phase_count
    break
  end

  * move SLEEP to this phase of the read and run the whole sequence
  let moved = edge_sleep + $phase * 1e-9
  echo "sleep_read: SLEEP at $phase ns after the edge"
  let moved_points = sleep_points
  let moved_points[$&t_sleep_index] = moved
  let moved_points[$&second] = moved + 0.2e-9
  alter @vsleep[pwl] = moved_points
  save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(sleep) v(xdut.vvss) v(xdut.vddp)
  run
  rusage trantime
  write sleep_read_{$phase}.raw v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(sleep) v(xdut.vvss) v(xdut.vddp)
  destroy all
  setplot const
  let done = done + 1
end
.endc
.end
