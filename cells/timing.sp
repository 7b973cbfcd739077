* access timing and self-timed read and write
.subckt timing clk ce we inh hold lat lat_n pre_n wlen wden_n iso sae vddp vdd vss

* clock buffer
* lat drives 22 input latches and their wire, about 60 fF
xclock_in clk clk_n vddp vss inverter wn=0.84 wp=1.68
xclock_lat clk_n lat vddp vss inverter wn=2 wp=4
xclock_lat_n lat lat_n vddp vss inverter wn=2 wp=4

* access latches
* inh blocks a new access at the latch input only, so an access already latched
* when sleep rises runs to its self-timed end. hold clears the CE latch, because
* every VDDP latch powers up at random and a clock held high through the wake
* keeps it closed. An access then needs a clock low phase after the inhibit.
xhold_n hold hold_n vddp vss inverter
xce_n ce ce_n vddp vss inverter
xce_ok ce_n inh ce_ok vddp vss nor2
xce_latch ce_ok cel cel_n lat lat_n hold_n vddp vss latch
xwe_latch we wel wel_n lat lat_n vddp vddp vss latch

* access phase
xact_n cel hold_n lat act_n vddp vss nand3
xact act_n act vddp vss inverter wn=0.84 wp=1.68

* precharge release
* 16 columns of precharge gates, about 90 fF with wire
xpre_b act pre_b vddp vss inverter wn=0.84 wp=1.68
xpre pre_b pre_n vddp vss inverter wn=3 wp=6

* wordline enable
xwlen_n act read_kill_n write_kill_n wlen_n vddp vss nand3
xwlen wlen_n wlen vddp vss inverter wn=1 wp=2

* dummy wordline
* The dummy path is a half-size copy of the enable gate, one row gate and one driver,
* and its line carries half the 32 access gates and wire of a real wordline, so the
* chain below starts when a real wordline has risen at every corner.
xdummy_en_n act vddp vddp dummy_en_n vddp vss nand3 wn=0.63 wp=0.42
xdummy_en dummy_en_n dummy_en vddp vss inverter wn=0.5 wp=1
xdummy_en_load_n dummy_en vss vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xdummy_en_load_p dummy_en vddp vddp vddp sky130_fd_pr__pfet_01v8 w=6.7 l=0.15 ad=1.95 as=1.95 pd=14.2 ps=14.2
cdummy_en_wire dummy_en vss 5f
xdummy_row vddp vddp dummy_en dummy_wl_n vddp vss nand3 wn=0.63 wp=0.42
xdummy_drive dummy_wl_n dummy_wl vddp vss inverter wn=0.5 wp=1.5
xdummy_access dummy_wl vss vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.18 ad=0.97 as=0.97 pd=11.4 ps=11.4
xdummy_clamp dummy_wl vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Half of the 24 fF of wordline wire that the extracted columns show (1.5 fF a column).
cdummy_wire dummy_wl vss 12f

* sense chain
xchain1 dummy_wl chain1 vddp vss inverter
xchain2 chain1 chain2 vddp vss inverter
xchain3 chain2 chain3 vddp vss inverter
xchain4 chain3 chain4 vddp vss inverter

* read taps
* The read wordline starts to fall as soon as the dummy enable is up, two gates
* before the dummy wordline, because a cell swings a 16-row bitline at about
* 3 V/ns and a longer pulse swings every pair almost rail to rail. Isolation
* follows at chain2 and the tail at chain4. act also gates sae, so the tail
* turns off before isolation reopens.
xread_kill_n dummy_en wel_n read_kill_n vddp vss nand2
xiso_n chain2 wel_n iso_n vddp vss nand2
xiso iso_n iso vddp vss inverter wn=2 wp=4
xsae_n chain4 wel_n act sae_n vddp vss nand3
xsae sae_n sae vddp vss inverter wn=3 wp=6

* write end
* A write keeps its wordline for six more loaded stages, then ends before
* precharge, which starts only when clk falls. wel gates the first stage, so
* a read leaves the loaded chain still.
xwchain1 chain4 wel wchain1 vddp vss nand2
cwchain1 wchain1 vss 10f
xwchain2 wchain1 wchain2 vddp vss inverter
cwchain2 wchain2 vss 10f
xwchain3 wchain2 wchain3 vddp vss inverter
cwchain3 wchain3 vss 10f
xwchain4 wchain3 wchain4 vddp vss inverter
cwchain4 wchain4 vss 10f
xwchain5 wchain4 wchain5 vddp vss inverter
cwchain5 wchain5 vss 10f
xwchain6 wchain5 wchain6 vddp vss inverter
cwchain6 wchain6 vss 10f
xwrite_kill_n wchain6 wel write_kill_n vddp vss nand2

* write driver end
* WDEN drops three stages after the kill, once the wordline is down, so neither
* the cell nor the precharge at clk fall ever fights the write pair.
xwchain7 wchain6 wchain7 vddp vss inverter
xwchain8 wchain7 wchain8 vddp vss inverter
xwchain9 wchain8 wchain9 vddp vss inverter

* write enable
xwden_x act wel wchain9 wden_x vddp vss nand3
xwden wden_x wden vddp vss inverter wn=0.84 wp=1.68
xwden_n wden wden_n vddp vss inverter wn=2 wp=4
.ends timing
