bigkeep16 sleep current
* The macro with each block's VDD and each power device's rail through a 0 V
* source, so that the run gives the parts of the pin current.
.include ../build/variants/bigkeep16_rails.sp
.include harness.sp
.include ../build/stimulus/sleep.sp

* store the words
* SLEEP is high from the start, so the run begins at the DC solution of the
* sleeping macro. Each cell's high node is held at VDD while that solution is
* found, where its pull-up keeps it in sleep, and its low node settles at the
* virtual ground that the array's leakage and the clamp set. Guided by .nodeset
* alone, the solution at ff_hot left 40 cells balanced between their states.
.include ../build/variants/cells_checkerboard_high.sp

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(xdut.vvss) v(xdut.vddp) i(vsupply)
save i(v.xdut.vrail_power) i(v.xdut.vrail_timing) i(v.xdut.vrail_decoder) i(v.xdut.vrail_array)
save i(v.xdut.xpower.vpart_header) i(v.xdut.xpower.vpart_footer) i(v.xdut.xpower.vpart_clamp) i(v.xdut.xpower.vpart_discharge)
run
rusage trantime
set filetype=binary
write sleep.raw all
.endc
.end
