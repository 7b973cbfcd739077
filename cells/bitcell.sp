* 6T bit cell
.subckt bitcell bl blb wl vdd vvss vss

* access
* L of 0.18 trims the access strength and its mismatch for read stability
xaccess_t bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.061 as=0.061 pd=0.71 ps=0.71
xaccess_b blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.061 as=0.061 pd=0.71 ps=0.71

* pull-down
* cell ratio (0.84/0.15)/(0.42/0.18) = 2.4
xdown_t q qb vvss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13
xdown_b qb q vvss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13

* pull-up
* long channel, because a 0.15 um pfet_01v8 leaks about 2600 times more at ff_hot
xup_t q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.061 as=0.061 pd=0.71 ps=0.71
xup_b qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.061 as=0.061 pd=0.71 ps=0.71
.ends bitcell
