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
* wlen is act with neither kill, in one NOR, so that a read kill reaches the row
* gates one stage after the replica bitline has tripped its detector.
xact_b act act_b vddp vss inverter wn=1 wp=2
xwlen read_kill write_kill act_b wlen vddp vss nor3 wn=3 wp=4

* dummy wordline
* The dummy path is a half-size copy of the enable gate, one row gate and one driver,
* and its line carries half the 32 access gates and wire of a real wordline, so the
* dummy wordline rises with a real one (23 ps ahead at tt and 48 ps at sf_cold
* in read-bench runs of dc75485). The detector ends the dummy wordline once it
* trips, so its clamp does not draw for the rest of the phase.
xdummy_en done vss act_b dummy_en vddp vss nor3 wn=1.5 wp=2
xdummy_en_load_n dummy_en vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.2 ps=14.2
xdummy_en_load_p dummy_en vddp vddp vddp sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.2 ps=14.2
cdummy_en_wire dummy_en vss 5f
xdummy_row vddp vddp dummy_en dummy_wl_n vddp vss nand3 wn=0.42 wp=0.42
xdummy_drive dummy_wl_n dummy_wl vddp vss inverter wn=0.75 wp=3
xdummy_clamp dummy_wl vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Half of the 24 fF of wordline wire that the extracted columns show (1.5 fF a column).
cdummy_wire dummy_wl vss 12f

* replica bitline
* Its eight discharging cells carry the sixteen access gates of the dummy wordline.
xreplica dummy_wl pre_n rbl done vddp vss replica

* sense chain
xchain1 done chain1 vddp vss inverter
xchain2 chain1 chain2 vddp vss inverter
xchain3 chain2 chain3 vddp vss inverter
xchain4 chain3 chain4 vddp vss inverter

* read taps
* A second detector on the replica bitline, open only in a read, ends the read
* wordline, so the wordline reaches the full supply and its length follows the
* cell current. Isolation follows at chain2 and the tail at chain4. act also
* gates sae, so the tail turns off before isolation reopens.
xread_kill wel rbl read_kill vddp vss nor2 wn=0.42 wp=2
xiso_read_n chain2 wel_n iso_read_n vddp vss nand2

* isolation through writes
* ISO also rises with act on a write, because the isolation PMOS passes a low
* only down to its threshold, and the write pair would hold both sense-output
* inverters half on for the whole clock-high phase.
xiso_write_n act wel iso_write_n vddp vss nand2
xiso iso_read_n iso_write_n iso vddp vss nand2 wn=4 wp=4
xsae_n chain4 wel_n act sae_n vddp vss nand3
xsae sae_n sae vddp vss inverter wn=3 wp=6

* write end
* A write keeps its wordline for three current-starved stages more, then ends
* before precharge, which starts only when clk falls. The starved stages set the
* delay without loading capacitors, and wel gates the first stage, so a read leaves
* them still.
xwchain1 chain4 wel wchain1 vddp vss nand2
xwchain2 wchain1 wchain2 vddp vss starved_inverter
xwchain3 wchain2 wchain3 vddp vss starved_inverter
xwchain4 wchain3 wchain4 vddp vss starved_inverter
xwchain5 wchain4 wchain5 vddp vss inverter
xwrite_kill wchain5 wel_n write_kill vddp vss nor2

* write driver end
* WDEN drops three stages after the kill, once the wordline is down, so neither
* the cell nor the precharge at clk fall ever fights the write pair.
xwchain6 wchain5 wchain6 vddp vss inverter
xwchain7 wchain6 wchain7 vddp vss inverter
xwchain8 wchain7 wchain8 vddp vss inverter
xwchain9 wchain8 wchain9 vddp vss inverter

* write enable
xwden_x act wel wchain9 wden_x vddp vss nand3
xwden wden_x wden vddp vss inverter wn=0.84 wp=1.68
xwden_n wden wden_n vddp vss inverter wn=2 wp=4
.ends timing
