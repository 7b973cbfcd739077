bigkeep16 function
.include ../cells/bigkeep16.sp
.include harness.sp
.include ../build/stimulus/function.sp

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.vvss) v(xdut.vddp)
run
rusage trantime
set filetype=binary
write function.raw v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.vvss) v(xdut.vddp)
.endc
.end
