* bitline precharge and equalize
.subckt precharge bl blb pre_n vddp

* precharge
* sized by estimate to restore a 20 fF bitline from VSS within 1 ns at ss_cold
xcharge_t bl pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xcharge_b blb pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* equalize
xequal bl pre_n blb vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends precharge
