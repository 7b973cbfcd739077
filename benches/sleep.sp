bigkeep16 sleep current
.include ../cells/bigkeep16.sp
.include harness.sp
.include ../build/stimulus/sleep.sp

* store the words
* SLEEP is high from the start, so the run begins at the DC solution of the
* sleeping macro. Each cell's high node is held at VDD while that solution is
* found, where its pull-up keeps it in sleep, and its low node settles at the
* virtual ground that the array's leakage and the clamp set. Guided by .nodeset
* alone, the solution at ff_hot left 40 cells balanced between their states.
.include ../build/variants/cells_checkerboard_high.sp

* shunt each junction with 1e-15 S
* ngspice's default gmin of 1e-12 S across every junction passed 1.2 to 1.5 nA
* in the sleeping macro at every corner, nearly all of the 1.24 nA at ss_cold,
* where the leakage itself is 22 pA (sleep-parts runs of commits 4a2ac00,
* without this option, and 47e1725, with it).
.option gmin=1e-15

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.vvss) v(xdut.vddp) i(vsupply)
run
rusage trantime
set filetype=binary
write sleep.raw v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.vvss) v(xdut.vddp) i(vsupply)
.endc
.end
