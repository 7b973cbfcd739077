bigkeep16 write margin of the 3-sigma cell
.include ../build/variants/column_write3s.sp
.include ../build/variants/missing_columns.sp
.include bitcell_3sigma.sp

.param supply={vdd}

* cycle
* Inputs settle while clk is low and the latches are open; one write cycle at 100 MHz.
.param inputs_at=0.5n
.param edge_at=2n
.param period=10n
.param end_at={edge_at+period-1n}

* supplies
* The macro's VDD is fed through 1 ohm as in the product harness; drivers and loads sit on vdrv.
vsupply vdd_supply 0 dc {supply}
rsupply vdd_supply vdd 1
vdrive vdrv 0 dc {supply}

* drive the inputs
vclk clk_in 0 pwl(0 0 {edge_at} 0 {edge_at+200p} {supply} {edge_at+period/2} {supply} {edge_at+period/2+200p} 0)
vce ce_in 0 pwl(0 0 {inputs_at} 0 {inputs_at+200p} {supply})
vwe we_in 0 pwl(0 0 {inputs_at} 0 {inputs_at+200p} {supply})
vd d_in 0 pwl(0 0 {inputs_at} 0 {inputs_at+200p} {supply})
vaddress address_in 0 pwl(0 0)
xdrive_clk clk_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__clkbuf_4
xdrive_ce ce_in 0 0 vdrv vdrv ce sky130_fd_sc_hd__buf_2
xdrive_we we_in 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
xdrive_d d_in 0 0 vdrv vdrv d sky130_fd_sc_hd__buf_2
xdrive_a0 address_in 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
xdrive_a1 address_in 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
xdrive_a2 address_in 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
xdrive_a3 address_in 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
xdrive_sleep 0 0 0 vdrv vdrv sleep sky130_fd_sc_hd__buf_2

* macro blocks
xpower sleep vdd vddp vvss 0 inh hold power
xtiming clk ce we inh hold lat lat_n pre_n wlen wden_n iso sae vddp vdd 0 timing
xdecoder a0 a1 a2 a3 lat lat_n wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vdd 0 row_decoder
xcolumn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wbl wblb iso sae sat sab vddp vdd vvss 0 column_write3s
xio d lat lat_n wden_n sat sab sae hold wbl wblb q vddp 0 io

* output load
xload_q q vdrv 0 0 vdrv vdrv q_isolated sky130_fd_sc_hd__and2_1
cwire_q q 0 20f

* loads of the 15 missing columns
* Lumped gate and wire capacitance of the columns and data bits left out, which
* benches/variants.py derives from the macro top and its cells.
xmissing wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n iso sae lat lat_n wden_n hold 0 missing_columns

* set the stored data
* .ic sets every cell and the output latch before each run. Cell 0 holds q low, the
* state its shifts make hardest to overwrite, and the write brings q high.
.ic v(xcolumn.xcell0.q)=0 v(xcolumn.xcell0.qb)={supply}
.ic v(xcolumn.xcell1.q)={supply} v(xcolumn.xcell1.qb)=0
.ic v(xcolumn.xcell2.q)={supply} v(xcolumn.xcell2.qb)=0
.ic v(xcolumn.xcell3.q)={supply} v(xcolumn.xcell3.qb)=0
.ic v(xcolumn.xcell4.q)={supply} v(xcolumn.xcell4.qb)=0
.ic v(xcolumn.xcell5.q)={supply} v(xcolumn.xcell5.qb)=0
.ic v(xcolumn.xcell6.q)={supply} v(xcolumn.xcell6.qb)=0
.ic v(xcolumn.xcell7.q)={supply} v(xcolumn.xcell7.qb)=0
.ic v(xcolumn.xcell8.q)={supply} v(xcolumn.xcell8.qb)=0
.ic v(xcolumn.xcell9.q)={supply} v(xcolumn.xcell9.qb)=0
.ic v(xcolumn.xcell10.q)={supply} v(xcolumn.xcell10.qb)=0
.ic v(xcolumn.xcell11.q)={supply} v(xcolumn.xcell11.qb)=0
.ic v(xcolumn.xcell12.q)={supply} v(xcolumn.xcell12.qb)=0
.ic v(xcolumn.xcell13.q)={supply} v(xcolumn.xcell13.qb)=0
.ic v(xcolumn.xcell14.q)={supply} v(xcolumn.xcell14.qb)=0
.ic v(xcolumn.xcell15.q)={supply} v(xcolumn.xcell15.qb)=0
.ic v(xio.data)=0 v(xio.data_n)={supply}

.tran 50p {end_at}

.control
set num_threads=1

* set up the scan
* A failure at the top step leaves vddmin at 2.00 V, above the scan.
let corner_value = @vsupply[dc]
set corner = "$&corner_value"
set top = 1.98
set bottom = 1.0
set step = 0.02
set coarse = 0.1
set vddmin = 2.0
set lost = 0

* write at the corner supply
save v(xcolumn.xcell0.q) v(xcolumn.xcell0.qb) v(wl0)
run
let last = length(time) - 1
let q_end = v(xcolumn.xcell0.q)[last]
let wl_peak = vecmax(v(wl0))
let written = (q_end gt $corner / 2) * (v(xcolumn.xcell0.qb)[last] lt $corner / 2)
let closed = v(wl0)[last] lt 0.1 * $corner
let errors = 1 - written * closed
set corner_errors = "$&errors"
echo corner supply $corner V: wordline peak $&wl_peak V and q end $&q_end V
destroy all

* scan the supply down
* The scan steps down 100 mV at a time to the first failed write, then goes back to
* the last written step and steps down 20 mV at a time to the step above that
* failure, so VDDmin has 20 mV resolution at about a third of the runs of a scan in
* 20 mV steps. Every step is a full write, and the scan never goes below a failed
* step. It ends at 1.00 V, and a bench that writes every step down to there prints
* 1.00 V as an upper bound.
let value = $top
let stride = $coarse
let floor_value = $bottom
let coarse_failed = 0
while 1 > 0
  set supply = "$&value"
  alterparam supply = $supply
  reset
  save v(xcolumn.xcell0.q) v(xcolumn.xcell0.qb) v(wl0)
  run
  let last = length(time) - 1
  let q_end = v(xcolumn.xcell0.q)[last]
  let wl_peak = vecmax(v(wl0))
  let written = (q_end gt $supply / 2) * (v(xcolumn.xcell0.qb)[last] lt $supply / 2)
  let closed = v(wl0)[last] lt 0.1 * $supply
  if written * closed
    echo step $supply V: written with wordline peak $&wl_peak V and q end $&q_end V
    set vddmin = $supply
    if stride > $step
      if value - stride < floor_value - $step / 2
        let stride = $step
      end
    end
    let value = value - stride
    if value < floor_value - $step / 2
      if coarse_failed > 0
        set lost = 1
      end
      break
    end
  else
    if closed
      echo step $supply V: failed as the cell kept q at $&q_end V with wordline peak $&wl_peak V
    else
      echo step $supply V: failed as the wordline was still open 1 ns before the next edge
    end
    if stride > $step
      if value < $top - $step / 2
        let coarse_failed = 1
        let floor_value = value + $step
        let stride = $step
        let value = $vddmin - $step
        destroy all
        continue
      end
    end
    set lost = 1
    break
  end
  destroy all
end

* report the scan
if $lost = 0
  echo no write failed down to the bottom of the scan at $bottom V
end
echo vddmin_v = $vddmin
echo corner_errors = $corner_errors
.endc
.end
