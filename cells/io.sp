* data input and read output of one bit
.subckt io d lat lat_n wden_n sat sab sae hold wbl wblb q vddp vss

* data latch
xdata_latch d dl dl_n lat lat_n vddp vddp vss latch

* write gating
* wbl pulls BL low to write a 0, wblb pulls BLB low to write a 1
xwrite_bl wden_n dl wbl vddp vss nor2 wn=0.42 wp=1.26
xwrite_blb wden_n dl_n wblb vddp vss nor2 wn=0.42 wp=1.26

* sense outputs
* one small inverter a side keeps the latch nodes of the amplifier lightly and evenly loaded
xsense_t sat fell_t vddp vss inverter
xsense_b sab fell_b vddp vss inverter

* output latch
* Only sae opens the set and reset stacks, so writes and idle cycles leave Q alone.
xreset_sae data sae reset_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.09 pd=1.78 ps=0.9
xreset_in reset_mid fell_t vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.9 ps=1.78
xset_sae data_n sae set_mid vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.09 pd=1.78 ps=0.9
xset_in set_mid fell_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.9 ps=1.78
xhold_t data data_n vddp vss inverter wn=0.42 wp=0.42
xhold_b data_n data vddp vss inverter wn=0.42 wp=0.42

* output clear
* hold comes from the always-on supply, so Q stays low while VDDP ramps on wake
* and until the first read, whatever state the latch powers up in
xclear data hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* output driver
* drives one and2_1 input and 20 fF of wire in about 0.1 ns
xq data_n q vddp vss inverter wn=1 wp=2
.ends io
