bigkeep16 sleep current
.include ../cells/bigkeep16.sp
.include harness.sp
.include ../build/stimulus/sleep.sp

* store the words
* Every row starts with its checkerboard word, so the bench spends its time on the
* sleep and the read-back; the function bench writes the same words through the pins.
.include ../build/variants/cells_checkerboard.sp

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.vvss) v(xdut.vddp) i(vsupply)
run
rusage trantime
set filetype=binary
write sleep.raw v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.vvss) v(xdut.vddp) i(vsupply)
.endc
.end
