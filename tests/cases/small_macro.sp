* small macro for the load estimate

.subckt inverter a y vdd vss wn=1 wp=2
xpull_up y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpull_down y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends inverter

.subckt column wl0 pre_n bl vdd vss
xaccess bl wl0 q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.1 as=0.1 pd=1 ps=1
xcharge bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwl0 wl0 vss 1f
.ends column

.subckt io d pre_n q vdd vss
xbuffer pre_n q vdd vss inverter wn=0.5
.ends io

.subckt top wl0 pre_n d0 d1 d2 q0 q1 q2 vdd vss
xcolumn0 wl0 pre_n bl0 vdd vss column
xcolumn1 wl0 pre_n bl1 vdd vss column
xcolumn2 wl0 pre_n bl2 vdd vss column
xio0 d0 pre_n q0 vdd vss io
xio1 d1 pre_n q1 vdd vss io
xio2 d2 pre_n q2 vdd vss io
cpre_n pre_n vss 5f
.ends top
