* NMOS write driver pair
.subckt write_driver bl blb wbl wblb vss

* pull-down
* about ten times the cell pull-up strength, so a 3-sigma cell flips early in the pulse
xpull_t bl wbl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpull_b blb wblb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends write_driver
