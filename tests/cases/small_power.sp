* small macro for the power block output loads

.subckt inverter a y vdd vss wn=1 wp=2
xpull_up y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpull_down y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends inverter

.subckt power sleep vdd vddp vvss vss inh hold
xhold sleep hold vdd vss inverter
xinh hold inh vdd vss inverter
.ends power

.subckt timing inh hold ok vddp vss
xgate_n ok inh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.1 as=0.1 pd=1 ps=1
xgate_p ok inh vddp vddp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_n hold hold_n vddp vss inverter wn=0.5
.ends timing

.subckt io hold data vss
xclear data hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.2 ad=0.1 as=0.1 pd=1 ps=1
.ends io

.subckt top sleep vdd vss
xpower sleep vdd vddp vvss vss inh hold power
xtiming inh hold ok vddp vss timing
xio0 hold data0 vss io
xio1 hold data1 vss io
chold hold vss 2f
.ends top
