* macro test harness

* solver
* Gear integration damps the point-to-point ringing of trapezoidal steps on the
* floating rails in sleep. KLU factors the macro's matrix faster than the
* default sparse solver: one read bench run at tt took 117 s of wall time
* against 176 s, both beside other runs, and printed the same figures.
.option method=gear klu

* supplies
* The macro's VDD pin is fed through 1 ohm so its current alone is measured;
* drivers and loads sit on vdrv. The stimulus sets both sources, so that the
* power-up bench can ramp them.
rsupply vdd_supply vdd 1

* input drivers
xdrive_clk clk_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__clkbuf_4
xdrive_ce ce_in 0 0 vdrv vdrv ce sky130_fd_sc_hd__buf_2
xdrive_we we_in 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
xdrive_sleep sleep_in 0 0 vdrv vdrv sleep sky130_fd_sc_hd__buf_2
xdrive_a0 a0_in 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
xdrive_a1 a1_in 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
xdrive_a2 a2_in 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
xdrive_a3 a3_in 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
xdrive_d0 d0_in 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
xdrive_d1 d1_in 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
xdrive_d2 d2_in 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
xdrive_d3 d3_in 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
xdrive_d4 d4_in 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_2
xdrive_d5 d5_in 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_2
xdrive_d6 d6_in 0 0 vdrv vdrv d6 sky130_fd_sc_hd__buf_2
xdrive_d7 d7_in 0 0 vdrv vdrv d7 sky130_fd_sc_hd__buf_2
xdrive_d8 d8_in 0 0 vdrv vdrv d8 sky130_fd_sc_hd__buf_2
xdrive_d9 d9_in 0 0 vdrv vdrv d9 sky130_fd_sc_hd__buf_2
xdrive_d10 d10_in 0 0 vdrv vdrv d10 sky130_fd_sc_hd__buf_2
xdrive_d11 d11_in 0 0 vdrv vdrv d11 sky130_fd_sc_hd__buf_2
xdrive_d12 d12_in 0 0 vdrv vdrv d12 sky130_fd_sc_hd__buf_2
xdrive_d13 d13_in 0 0 vdrv vdrv d13 sky130_fd_sc_hd__buf_2
xdrive_d14 d14_in 0 0 vdrv vdrv d14 sky130_fd_sc_hd__buf_2
xdrive_d15 d15_in 0 0 vdrv vdrv d15 sky130_fd_sc_hd__buf_2

* macro
xdut clk ce we sleep a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 bigkeep16

* output loads
* one input of the isolation gate and 20 fF of wire on every Q
* A 0 V source on each Q reads the load current, so benches can leave it out.
vload_q0 q0 load_q0 0
xload_q0 load_q0 vdrv 0 0 vdrv vdrv qo0 sky130_fd_sc_hd__and2_1
vload_q1 q1 load_q1 0
xload_q1 load_q1 vdrv 0 0 vdrv vdrv qo1 sky130_fd_sc_hd__and2_1
vload_q2 q2 load_q2 0
xload_q2 load_q2 vdrv 0 0 vdrv vdrv qo2 sky130_fd_sc_hd__and2_1
vload_q3 q3 load_q3 0
xload_q3 load_q3 vdrv 0 0 vdrv vdrv qo3 sky130_fd_sc_hd__and2_1
vload_q4 q4 load_q4 0
xload_q4 load_q4 vdrv 0 0 vdrv vdrv qo4 sky130_fd_sc_hd__and2_1
vload_q5 q5 load_q5 0
xload_q5 load_q5 vdrv 0 0 vdrv vdrv qo5 sky130_fd_sc_hd__and2_1
vload_q6 q6 load_q6 0
xload_q6 load_q6 vdrv 0 0 vdrv vdrv qo6 sky130_fd_sc_hd__and2_1
vload_q7 q7 load_q7 0
xload_q7 load_q7 vdrv 0 0 vdrv vdrv qo7 sky130_fd_sc_hd__and2_1
vload_q8 q8 load_q8 0
xload_q8 load_q8 vdrv 0 0 vdrv vdrv qo8 sky130_fd_sc_hd__and2_1
vload_q9 q9 load_q9 0
xload_q9 load_q9 vdrv 0 0 vdrv vdrv qo9 sky130_fd_sc_hd__and2_1
vload_q10 q10 load_q10 0
xload_q10 load_q10 vdrv 0 0 vdrv vdrv qo10 sky130_fd_sc_hd__and2_1
vload_q11 q11 load_q11 0
xload_q11 load_q11 vdrv 0 0 vdrv vdrv qo11 sky130_fd_sc_hd__and2_1
vload_q12 q12 load_q12 0
xload_q12 load_q12 vdrv 0 0 vdrv vdrv qo12 sky130_fd_sc_hd__and2_1
vload_q13 q13 load_q13 0
xload_q13 load_q13 vdrv 0 0 vdrv vdrv qo13 sky130_fd_sc_hd__and2_1
vload_q14 q14 load_q14 0
xload_q14 load_q14 vdrv 0 0 vdrv vdrv qo14 sky130_fd_sc_hd__and2_1
vload_q15 q15 load_q15 0
xload_q15 load_q15 vdrv 0 0 vdrv vdrv qo15 sky130_fd_sc_hd__and2_1
cwire_q0 load_q0 0 20f
cwire_q1 load_q1 0 20f
cwire_q2 load_q2 0 20f
cwire_q3 load_q3 0 20f
cwire_q4 load_q4 0 20f
cwire_q5 load_q5 0 20f
cwire_q6 load_q6 0 20f
cwire_q7 load_q7 0 20f
cwire_q8 load_q8 0 20f
cwire_q9 load_q9 0 20f
cwire_q10 load_q10 0 20f
cwire_q11 load_q11 0 20f
cwire_q12 load_q12 0 20f
cwire_q13 load_q13 0 20f
cwire_q14 load_q14 0 20f
cwire_q15 load_q15 0 20f
