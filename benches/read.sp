bigkeep16 read access
.include ../build/variants/bigkeep16_current3s.sp
.include harness.sp
.include ../build/stimulus/read.sp

* store the words that the bench reads
* Column 0 holds the opposite bit below the weak cell, and the weak cell never
* has to flip before it is read. Every other cell holds q low. SLEEP is high
* from the start, so the run begins at the DC solution of the sleeping macro,
* with each cell's high node held while it is found, and wakes before the reads.
.include ../build/variants/cells_read.sp

.control
set num_threads=1
save v(clk) v(xdut.sae) v(xdut.vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.xcolumn0.bl) v(xdut.xcolumn1.bl) v(xdut.xcolumn2.bl) v(xdut.xcolumn3.bl) v(xdut.xcolumn4.bl) v(xdut.xcolumn5.bl) v(xdut.xcolumn6.bl) v(xdut.xcolumn7.bl) v(xdut.xcolumn8.bl) v(xdut.xcolumn9.bl) v(xdut.xcolumn10.bl) v(xdut.xcolumn11.bl) v(xdut.xcolumn12.bl) v(xdut.xcolumn13.bl) v(xdut.xcolumn14.bl) v(xdut.xcolumn15.bl) v(xdut.xcolumn0.blb) v(xdut.xcolumn1.blb) v(xdut.xcolumn2.blb) v(xdut.xcolumn3.blb) v(xdut.xcolumn4.blb) v(xdut.xcolumn5.blb) v(xdut.xcolumn6.blb) v(xdut.xcolumn7.blb) v(xdut.xcolumn8.blb) v(xdut.xcolumn9.blb) v(xdut.xcolumn10.blb) v(xdut.xcolumn11.blb) v(xdut.xcolumn12.blb) v(xdut.xcolumn13.blb) v(xdut.xcolumn14.blb) v(xdut.xcolumn15.blb) v(xdut.sat0) v(xdut.sat1) v(xdut.sat2) v(xdut.sat3) v(xdut.sat4) v(xdut.sat5) v(xdut.sat6) v(xdut.sat7) v(xdut.sat8) v(xdut.sat9) v(xdut.sat10) v(xdut.sat11) v(xdut.sat12) v(xdut.sat13) v(xdut.sat14) v(xdut.sat15) v(xdut.sab0) v(xdut.sab1) v(xdut.sab2) v(xdut.sab3) v(xdut.sab4) v(xdut.sab5) v(xdut.sab6) v(xdut.sab7) v(xdut.sab8) v(xdut.sab9) v(xdut.sab10) v(xdut.sab11) v(xdut.sab12) v(xdut.sab13) v(xdut.sab14) v(xdut.sab15) v(xdut.wl0) v(xdut.wl15)
run
rusage trantime
set filetype=binary
write read.raw v(clk) v(xdut.sae) v(xdut.vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.xcolumn0.bl) v(xdut.xcolumn1.bl) v(xdut.xcolumn2.bl) v(xdut.xcolumn3.bl) v(xdut.xcolumn4.bl) v(xdut.xcolumn5.bl) v(xdut.xcolumn6.bl) v(xdut.xcolumn7.bl) v(xdut.xcolumn8.bl) v(xdut.xcolumn9.bl) v(xdut.xcolumn10.bl) v(xdut.xcolumn11.bl) v(xdut.xcolumn12.bl) v(xdut.xcolumn13.bl) v(xdut.xcolumn14.bl) v(xdut.xcolumn15.bl) v(xdut.xcolumn0.blb) v(xdut.xcolumn1.blb) v(xdut.xcolumn2.blb) v(xdut.xcolumn3.blb) v(xdut.xcolumn4.blb) v(xdut.xcolumn5.blb) v(xdut.xcolumn6.blb) v(xdut.xcolumn7.blb) v(xdut.xcolumn8.blb) v(xdut.xcolumn9.blb) v(xdut.xcolumn10.blb) v(xdut.xcolumn11.blb) v(xdut.xcolumn12.blb) v(xdut.xcolumn13.blb) v(xdut.xcolumn14.blb) v(xdut.xcolumn15.blb) v(xdut.sat0) v(xdut.sat1) v(xdut.sat2) v(xdut.sat3) v(xdut.sat4) v(xdut.sat5) v(xdut.sat6) v(xdut.sat7) v(xdut.sat8) v(xdut.sat9) v(xdut.sat10) v(xdut.sat11) v(xdut.sat12) v(xdut.sat13) v(xdut.sat14) v(xdut.sat15) v(xdut.sab0) v(xdut.sab1) v(xdut.sab2) v(xdut.sab3) v(xdut.sab4) v(xdut.sab5) v(xdut.sab6) v(xdut.sab7) v(xdut.sab8) v(xdut.sab9) v(xdut.sab10) v(xdut.sab11) v(xdut.sab12) v(xdut.sab13) v(xdut.sab14) v(xdut.sab15) v(xdut.wl0) v(xdut.wl15)
.endc
.end
