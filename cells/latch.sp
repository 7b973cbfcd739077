* transparent-low D latch
.subckt latch d q qb clk clk_n clear_n vdd vss

* input buffer
* The pin sees gates only. A pass gate on a pin would forward-bias its drain into
* the collapsed VDDP well in sleep whenever the host holds the pin high.
xinput d d_late vdd vss inverter wn=0.42 wp=0.84

* input delay
* Two current-starved stages hold new data back from the input gate until the
* latch clock, three inverters and 60 fF after CLK, has closed it. A host can
* then change every input at the rising edge. The long limiters have their gates
* on the rails, so the delay costs no switched gate charge.
xdelay_1 d_late d_slow vdd vss starved_inverter
xdelay_2 d_slow d_n vdd vss starved_inverter

* input gate
* open while clk is low, so inputs pass during precharge and freeze at the rising edge
xpass_n d_n clk_n store vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpass_p d_n clk store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* storage
xforward store q vdd vss inverter wn=0.42 wp=0.84

* clocked keeper
* Off while the input gate is open, so a weak driver never fights it. A plain
* ratioed keeper lost that fight at ss_cold.
xkeep_p1 keep_p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
xkeep_p2 store clk_n keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42
xkeep_n2 store clk keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
xkeep_n1 keep_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.72 ps=1.42

* clear
* Low clear_n forces q low even while the latch is closed. Twice the width of
* the keeper's two-high NMOS stack, so it wins at fs_hot too.
xclear store clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* output
xout q qb vdd vss inverter wn=0.42 wp=0.84
.ends latch

* current-starved inverter
* 1 um limiters set about 0.2 ns a stage at tt into the next stage's small gate
.subckt starved_inverter a y vdd vss
xlimit_p up vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.063 pd=1.42 ps=0.72
xup y a up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=0.72 ps=0.72
xdown y a down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=0.72 ps=0.72
xlimit_n down vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.063 as=0.122 pd=0.72 ps=1.42
.ends starved_inverter
