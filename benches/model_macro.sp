* model bench macro transient

* start
* The run starts from initial conditions without an operating point (uic). The
* operating point with the cells held took longer than the whole transient at
* ss_cold. Both nodes of every cell and output latch are set, so that none starts
* balanced, the supplies step up at 0 s, and the start-up cycles settle the rest.

.control
set num_threads=1
set filetype=binary
save v(clk) v(sleep) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.inh) v(xdut.sae)
run
rusage trantime
write macro.raw v(clk) v(sleep) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.inh) v(xdut.sae)
.endc
