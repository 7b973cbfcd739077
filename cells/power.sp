* sleep sequencing, footer and header
.subckt power sleep vdd vddp vvss vss inh hold

* always-on delays
* entry waits out the longest self-timed wordline pulse, wake waits out one clock period
xdelay_entry sleep late vdd vss sleep_delay
xdelay_wake late later vdd vss sleep_delay

* footer and small header
* Both follow sleep at once on wake and late on entry, so they turn off only after
* an access in flight has ended.
xboth_n sleep late cut_n vdd vss always_nand2
xfoot_gate cut_n cut vdd vss always_inverter
xfoot_drive cut foot_on vdd vss always_inverter wn=2 wp=4
xsmall_drive cut_n small_off vdd vss always_inverter

* main header gate
xmain_b late main_b vdd vss always_inverter
xmain_drive main_b main_off vdd vss always_inverter wn=3 wp=6

* access hold and inhibit
* hold kills a latched access once the rails start to go; inh blocks new ones at once
xhold_n late later hold_n vdd vss always_nor2
xhold hold_n hold vdd vss always_inverter wn=1 wp=2
xinh_n sleep hold inh_n vdd vss always_nor2
xinh inh_n inh vdd vss always_inverter wn=1 wp=2

* footer
* Two 25 um halves. In the function bench at tt, VVSS rose to 27 mV during reads and
* 33 mV during writes (schematic).
xfooter_1 vvss foot_on vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=3.63 as=3.63 pd=50.6 ps=50.6
xfooter_2 vvss foot_on vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=3.63 as=3.63 pd=50.6 ps=50.6

* retention clamp
* Diode-connected, so VVSS settles where it sinks what the array leaks, with no
* bias current. The DC solution of the sleeping macro puts VVSS at 136 mV at
* ff_hot and 212 mV at ss_cold (sleep-parts deck, gmin 1e-15 S), which leaves
* the cells 1.84 V and 1.41 V to hold their data.
xclamp vvss vvss vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6

* small header
* a fiftieth of the main header, so VDDP ramps from VSS before the main header closes the gap
xheader_small vddp small_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* main header
* High threshold, 0.15 um. The devices bench gives 72 pA per um at ff_hot, so about
* 15 nA for 200 um. Eight 25 um fingers.
xheader_1 vddp main_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.15 ad=3.63 as=3.63 pd=50.6 ps=50.6
xheader_2 vddp main_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.15 ad=3.63 as=3.63 pd=50.6 ps=50.6
xheader_3 vddp main_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.15 ad=3.63 as=3.63 pd=50.6 ps=50.6
xheader_4 vddp main_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.15 ad=3.63 as=3.63 pd=50.6 ps=50.6
xheader_5 vddp main_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.15 ad=3.63 as=3.63 pd=50.6 ps=50.6
xheader_6 vddp main_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.15 ad=3.63 as=3.63 pd=50.6 ps=50.6
xheader_7 vddp main_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.15 ad=3.63 as=3.63 pd=50.6 ps=50.6
xheader_8 vddp main_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=25 l=0.15 ad=3.63 as=3.63 pd=50.6 ps=50.6

* periphery discharge
* Pulls VDDP to VSS in sleep within a microsecond, so every corner sleeps from the
* same collapsed periphery rather than from whatever its leakage left.
xdischarge vddp cut vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* periphery decoupling
* about 2 pF of gate, an estimate of what the precharge edge needs
xdecap_1 vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
xdecap_2 vss vddp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends power

* always-on inverter
* 0.35 um pull-up and 0.18 um pull-down, so each leaks only picoamperes at ff_hot
.subckt always_inverter a y vdd vss wn=0.42 wp=0.84
xpull_up y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpull_down y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.18 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends always_inverter

* always-on two-input NAND
.subckt always_nand2 a b y vdd vss
xup_a y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup_b y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdown_b y b mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.126 pd=2.26 ps=1.14
xdown_a mid a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.126 as=0.244 pd=1.14 ps=2.26
.ends always_nand2

* always-on two-input NOR
.subckt always_nor2 a b y vdd vss
xup_a mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.252 as=0.487 pd=1.98 ps=3.94
xup_b y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 ad=0.487 as=0.252 pd=3.94 ps=1.98
xdown_a y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdown_b y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends always_nor2

* always-on delay, both edges
* The falling edge of a is the wake edge, so it is timed by the long-channel NMOS,
* whose current moves least across the corners. The rising edge goes through the
* slower PMOS and only sets the entry delay, which has no upper bound.
.subckt sleep_delay a y vdd vss
xinput a a_b vdd vss always_inverter
xslow_up ramp a_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
xslow_down ramp a_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ramp capacitance
* All of it is gate to VDD, so that while VDD ramps from 0 V with SLEEP high the
* ramp follows it and the periphery never turns on. Half of it to VSS let VDDP
* rise to 1.1 V during a 1 us ramp at tt.
xcap vdd ramp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xrestore_1 ramp ramp_b vdd vss always_inverter
xrestore_2 ramp_b y vdd vss always_inverter
.ends sleep_delay
