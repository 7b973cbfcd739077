* model bench macro transient

* start
* SLEEP is high from 0 s, so the run starts at the DC solution of the sleeping
* macro with the high node of every cell held (stored_state.sp), as after a long
* sleep. That start gives the sleep current and the charge of a full wake. Each
* held node takes its leakage from the hold during the solution rather than from
* its pull-up, so the sleep current is read after the transient has released it.

* operating point
* Start with gmin stepping and skip plain Newton iteration, which failed at tt
* after its default 100 steps and at ss_cold and ff_hot after 25. Each gmin step
* divides gmin by 100, not 10. At tt the two operating points took 22 s and 45 s
* with a factor of 10 and 7 s each with 100, and gave the same sleep currents.
.option noopiter gminfactor=100

* shunt each junction with 1e-15 S, as the sleep bench does
* The default 1e-12 S passed 1.2 to 1.5 nA in the sleeping macro at every corner,
* which would stand in the sleep current in place of leakage.
.option gmin=1e-15

.control
set num_threads=1
set filetype=binary
save v(clk) v(sleep) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.inh) v(xdut.vvss) v(xdut.sae) v(xdut.sat0) v(xdut.sab0) v(xdut.sat1) v(xdut.sab1) v(xdut.sat2) v(xdut.sab2) v(xdut.sat3) v(xdut.sab3) v(xdut.sat4) v(xdut.sab4) v(xdut.sat5) v(xdut.sab5) v(xdut.sat6) v(xdut.sab6) v(xdut.sat7) v(xdut.sab7) v(xdut.sat8) v(xdut.sab8) v(xdut.sat9) v(xdut.sab9) v(xdut.sat10) v(xdut.sab10) v(xdut.sat11) v(xdut.sab11) v(xdut.sat12) v(xdut.sab12) v(xdut.sat13) v(xdut.sab13) v(xdut.sat14) v(xdut.sab14) v(xdut.sat15) v(xdut.sab15) i(vsupply) i(vload_q0) i(vload_q1) i(vload_q2) i(vload_q3) i(vload_q4) i(vload_q5) i(vload_q6) i(vload_q7) i(vload_q8) i(vload_q9) i(vload_q10) i(vload_q11) i(vload_q12) i(vload_q13) i(vload_q14) i(vload_q15)
run
rusage time trantime totiter
write macro.raw v(clk) v(sleep) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.inh) v(xdut.vvss) v(xdut.sae) v(xdut.sat0) v(xdut.sab0) v(xdut.sat1) v(xdut.sab1) v(xdut.sat2) v(xdut.sab2) v(xdut.sat3) v(xdut.sab3) v(xdut.sat4) v(xdut.sab4) v(xdut.sat5) v(xdut.sab5) v(xdut.sat6) v(xdut.sab6) v(xdut.sat7) v(xdut.sab7) v(xdut.sat8) v(xdut.sab8) v(xdut.sat9) v(xdut.sab9) v(xdut.sat10) v(xdut.sab10) v(xdut.sat11) v(xdut.sab11) v(xdut.sat12) v(xdut.sab12) v(xdut.sat13) v(xdut.sab13) v(xdut.sat14) v(xdut.sab14) v(xdut.sat15) v(xdut.sab15) i(vsupply) i(vload_q0) i(vload_q1) i(vload_q2) i(vload_q3) i(vload_q4) i(vload_q5) i(vload_q6) i(vload_q7) i(vload_q8) i(vload_q9) i(vload_q10) i(vload_q11) i(vload_q12) i(vload_q13) i(vload_q14) i(vload_q15)

* sleep current at the second temperature
* The same start solved again and run to the end of the sleep window. The
* stimulus gives the temperature and the stop time. The step is left free,
* because the default limit of the step to 20 ps took 32 s at tt.
option temp=$&second_temp
tran 20p $&second_stop 0 $&second_stop
rusage time trantime totiter
write macro_second.raw v(sleep) v(xdut.vvss) i(vsupply) i(vload_q0) i(vload_q1) i(vload_q2) i(vload_q3) i(vload_q4) i(vload_q5) i(vload_q6) i(vload_q7) i(vload_q8) i(vload_q9) i(vload_q10) i(vload_q11) i(vload_q12) i(vload_q13) i(vload_q14) i(vload_q15)
.endc
