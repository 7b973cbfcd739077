* replica bitline and detector

* replica bit cell
* The bit cell's six devices with qb tied to VDDP, so q is held low and the cell
* discharges its bitline whenever its wordline is up. VDDP rather than VDD, so the
* replica is unpowered in sleep. The pull-down goes to VSS, not VVSS, which the
* footer lifts in an access, so the replica runs slightly ahead of a real cell.
.subckt replica_cell bl wl vddp vss
xaccess_t bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.061 as=0.061 pd=0.71 ps=0.71
xaccess_b vddp wl vddp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.061 as=0.061 pd=0.71 ps=0.71
xdown_t q vddp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13
xdown_b vddp q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13
xup_t q vddp vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.061 as=0.061 pd=0.71 ps=0.71
xup_b vddp q vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.061 as=0.061 pd=0.71 ps=0.71
.ends replica_cell

.subckt replica dummy_wl pre_n rbl done vddp vss

* discharging cells
* Eight cells, so the replica bitline falls eight times as fast as a read
* bitline and crosses half supply about 50 ps after the dummy wordline (tt).
* Fewer cells end the read wordline later and swing every read bitline further,
* which the supply current cannot afford, while eight still let the read
* wordline reach 97 % of VDDP at sf_cold, its slowest corner.
xdrain1 rbl dummy_wl vddp vss replica_cell
xdrain2 rbl dummy_wl vddp vss replica_cell
xdrain3 rbl dummy_wl vddp vss replica_cell
xdrain4 rbl dummy_wl vddp vss replica_cell
xdrain5 rbl dummy_wl vddp vss replica_cell
xdrain6 rbl dummy_wl vddp vss replica_cell
xdrain7 rbl dummy_wl vddp vss replica_cell
xdrain8 rbl dummy_wl vddp vss replica_cell

* load cells
* The other rows of the replica column, wordlines off, load the bitline with
* the same junctions as the unread rows of a column.
xload1 rbl vss vddp vss replica_cell
xload2 rbl vss vddp vss replica_cell
xload3 rbl vss vddp vss replica_cell
xload4 rbl vss vddp vss replica_cell
xload5 rbl vss vddp vss replica_cell
xload6 rbl vss vddp vss replica_cell
xload7 rbl vss vddp vss replica_cell
xload8 rbl vss vddp vss replica_cell

* precharge and column loads
* The devices that a column's bitline carries: precharge and equalizer, the write
* pull-down (off) and the isolation device (on, as before ISO rises) into a copy
* of the amplifier's latch node.
xcharge rbl pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xequal rbl pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwrite rbl vss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xiso rbl vss latch vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_up latch vddp vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_pair1 latch vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_pair2 latch vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_gate_up vddp latch vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_gate_pair1 vss latch vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_gate_pair2 vss latch vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_sense latch latch_out vddp vss inverter

* wiring of the drawn column
* bitline and amplifier node, from the column's extraction
cwire_rbl rbl vss 7.75f
cwire_latch latch vss 3.2f

* detector
* A 2 um PMOS against a 0.42 um NMOS lifts the switching point above half
* supply, so the sense chain starts early in the fall of the replica bitline.
xdetect rbl done vddp vss inverter wn=0.42 wp=2
.ends replica
