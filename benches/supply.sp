bigkeep16 supply current
.include ../cells/bigkeep16.sp
.include harness.sp
.include ../build/stimulus/supply.sp

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vload_q0) i(vload_q1) i(vload_q2) i(vload_q3) i(vload_q4) i(vload_q5) i(vload_q6) i(vload_q7) i(vload_q8) i(vload_q9) i(vload_q10) i(vload_q11) i(vload_q12) i(vload_q13) i(vload_q14) i(vload_q15) i(vsupply) v(xdut.xcolumn0.bl) v(xdut.xcolumn0.blb)
run
rusage trantime
set filetype=binary
write supply.raw v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vload_q0) i(vload_q1) i(vload_q2) i(vload_q3) i(vload_q4) i(vload_q5) i(vload_q6) i(vload_q7) i(vload_q8) i(vload_q9) i(vload_q10) i(vload_q11) i(vload_q12) i(vload_q13) i(vload_q14) i(vload_q15) i(vsupply) v(xdut.xcolumn0.bl) v(xdut.xcolumn0.blb)
.endc
.end
