* bitline precharge and equalize
.subckt precharge bl blb pre_n vddp

* precharge
* restores a 40 fF bitline from VSS within 1 ns at ss_cold
xcharge_t bl pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xcharge_b blb pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* equalize
xequal bl pre_n blb vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends precharge
