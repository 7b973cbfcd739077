* model bench slice

* supplies
rsupply vdd_supply vdd 1

* drive the pins
xdrive_clk clk_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__clkbuf_4
xdrive_ce ce_in 0 0 vdrv vdrv ce sky130_fd_sc_hd__buf_2
xdrive_we we_in 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
xdrive_sleep sleep_in 0 0 vdrv vdrv sleep sky130_fd_sc_hd__buf_2
xdrive_a0 a0_in 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
xdrive_a1 a1_in 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
xdrive_a2 a2_in 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
xdrive_a3 a3_in 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
xdrive_d d0_in 0 0 vdrv vdrv d sky130_fd_sc_hd__buf_2

* macro blocks
* Power, timing, the decoder with its four address latches, one column and one
* data bit. The other 15 columns and data bits are lumped loads.
xpower sleep vdd vddp vvss 0 inh hold power
xtiming clk ce we inh hold lat lat_n pre_n wlen wden_n iso sae vddp vdd 0 timing
xdecoder a0 a1 a2 a3 lat lat_n wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vdd 0 row_decoder
xcolumn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wbl wblb iso sae sat sab vddp vdd vvss 0 column
xio d lat lat_n wden_n sat sab sae hold wbl wblb q vddp 0 io
xmissing wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n iso sae lat lat_n wden_n hold 0 missing_columns

* output load
xload_q q vdrv 0 0 vdrv vdrv q_isolated sky130_fd_sc_hd__and2_1
cwire_q q 0 20f

* stored data
* Row 1 holds the opposite value to every other row, and the output latch starts low.
.ic v(xcolumn.xcell0_q)=0 v(xcolumn.xcell1_qb)=0 v(xcolumn.xcell2_q)=0 v(xcolumn.xcell3_q)=0
.ic v(xcolumn.xcell4_q)=0 v(xcolumn.xcell5_q)=0 v(xcolumn.xcell6_q)=0 v(xcolumn.xcell7_q)=0
.ic v(xcolumn.xcell8_q)=0 v(xcolumn.xcell9_q)=0 v(xcolumn.xcell10_q)=0 v(xcolumn.xcell11_q)=0
.ic v(xcolumn.xcell12_q)=0 v(xcolumn.xcell13_q)=0 v(xcolumn.xcell14_q)=0 v(xcolumn.xcell15_q)=0
.ic v(xio.data)=0

.control
set num_threads=1
save v(clk) v(ce) v(we) v(a0) v(d) v(sleep) v(lat) v(wl1) v(xtiming.read_kill) v(iso) v(sae) v(sat) v(sab) v(q) v(inh) v(hold) v(xcolumn.xcell1_q) v(xtiming.xce_latch.d_n) v(xtiming.xce_latch.store) v(xtiming.xwe_latch.d_n) v(xtiming.xwe_latch.store) v(xdecoder.xlatch0.d_n) v(xdecoder.xlatch0.store) v(xio.xdata_latch.d_n) v(xio.xdata_latch.store)
run
rusage trantime
set filetype=binary
write slice.raw v(clk) v(ce) v(we) v(a0) v(d) v(sleep) v(lat) v(wl1) v(xtiming.read_kill) v(iso) v(sae) v(sat) v(sab) v(q) v(inh) v(hold) v(xcolumn.xcell1_q) v(xtiming.xce_latch.d_n) v(xtiming.xce_latch.store) v(xtiming.xwe_latch.d_n) v(xtiming.xwe_latch.store) v(xdecoder.xlatch0.d_n) v(xdecoder.xlatch0.store) v(xio.xdata_latch.d_n) v(xio.xdata_latch.store)
.endc
