bigkeep16 function
.include ../cells/bigkeep16.sp
.include harness.sp
.include ../build/stimulus/function.sp

* start asleep with every cell holding the inverse of its checkerboard word
* SLEEP is high from the start, so the run begins at the DC solution of the
* sleeping macro, whose floating nets the later sleeps are preset to. Each cell's high
* node is held at VDD while that solution is found; every write then flips
* every cell.
.include ../build/variants/cells_inverse_high.sp

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.vvss) v(xdut.vddp) v(preset_vvss)
run
rusage trantime
set filetype=binary
write function.raw v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.vvss) v(xdut.vddp) v(preset_vvss)
.endc
.end
