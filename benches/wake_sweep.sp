bigkeep16 wake release phase sweep
.include ../build/variants/bigkeep16_wake.sp
.include harness.sp
.include ../build/stimulus/wake.sp
.include ../build/variants/cells_wake.sp

* half-supply reference for the measures, on the driver supply
rhalf_top vdrv half 100k
rhalf_bottom half 0 100k

* releases after the rising edge, 1 ns apart from the CI release
* A run covers phase_count releases from phase_first on, so the sweep can run in parts.
.param phase_count=10
.param phase_first=0
.csparam phase_count={phase_count}
.csparam phase_first={phase_first}

.control
set num_threads=1
set filetype=binary

* Each phase moves the two points of the SLEEP source that carry the release edge
* in place and runs the whole sequence again, so the macro is loaded once. The loop
* state lives in the const plot, which survives destroy.
setplot const
let sleep_points = @vsleep[pwl]
if abs(sleep_points[t_release_index] - t_release_first) > 1e-12
  echo "Error: point $&t_release_index of the SLEEP source is not the release"
  quit 1
end
let second = t_release_index + 2
let phase = phase_first
while phase < phase_first + phase_count
  setplot const
  let moved = t_release_first + phase * 1e-9
  echo "wake_sweep: release $&phase ns after the CI release"
  let moved_points = sleep_points
  let moved_points[$&t_release_index] = moved
  let moved_points[$&second] = moved + 0.2e-9
  alter @vsleep[pwl] = moved_points
  save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(sleep) v(clk) v(half) v(xdut.inh) v(xdut.sae) v(xdut.vvss) v(xdut.vddp)
  run
  rusage trantime

  * A name that ends in $&phase.raw would read as a vector called phase.raw, so the index goes in braces.
  set index = "$&phase"
  write wake_phase{$index}.raw v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(sleep) v(clk) v(half) v(xdut.inh) v(xdut.sae) v(xdut.vvss) v(xdut.vddp)
  destroy all
  setplot const
  let phase = phase + 1
end
.endc
.end
