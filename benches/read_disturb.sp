bigkeep16 read disturb of the 3-sigma cell
.include ../build/variants/column_read3s.sp
.include bitcell_3sigma.sp

.param supply=1.98
.param wl_rise=250p

* wordline pulse
* The pulse stays high 5 ns, the high phase of the 100 MHz clock. act and so WLEN
* need lat, so no read wordline outlasts that phase even if its self-timed end were lost.
.param lead=2n
.param wl_start={lead+300p}
.param wl_width=5n
.param settle=2n

* supplies
vsupply vdd 0 dc {supply}
vdrive vdrv 0 dc {supply}

* column
* Write pair off, isolation open and tail off, so the amplifier adds its load to the
* bitlines and nothing pulls them down but the cell.
xcolumn wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 0 0 sat sab vdd vdd 0 0 column_read3s

* precharge release
* PRE_N leads the wordline by a decode delay in the product, so it must be fully high as the
* wordline starts. The kit buffer slows down as the scan lowers its supply, so its input
* switches 2 ns ahead of the wordline, and the scan stops where even that lead is too short.
* At 80 % of the supply the precharge devices keep at most a fifth of the supply as gate
* drive, under their threshold at the supplies where the scans meet the floor.
vprecharge pre_in 0 pwl(0 0 {wl_start-lead-200p} 0 {wl_start-lead} {supply})
xdrive_pre pre_in 0 0 vdrv vdrv pre_n sky130_fd_sc_hd__buf_2

* row 0 wordline
vwordline wordline_source 0 pwl(0 0 {wl_start} 0 {wl_start+wl_rise} {supply} {wl_start+wl_rise+wl_width} {supply} {wl_start+2*wl_rise+wl_width} 0)
* 100 ohm of driver output resistance, a few picoseconds on the wordline load
rwordline wordline_source wl0 100

* set the stored data
* .ic sets every cell before each run. Cell 0 holds q low, the state its shifts weaken,
* and the other fifteen hold q high, so no leakage pulls down the bitline that disturbs cell 0.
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

* A 50 ps step limit in place of 10 ps halves the CPU time of the scan. Against the earlier
* scan (10 ps limit, 200 ps PRE_N lead) the peak of q moved by at most 0.4 mV at wl_rise 50p
* and 250p and 2.9 mV at 1n (tt, 1.30 to 1.98 V).
.tran 10p {wl_start+2*wl_rise+wl_width+settle} 0 50p

.control
set num_threads=1

* set up the scan
* A loss at the top step leaves vddmin at 2.00 V, above the scan. The bottom at 0.60 V
* only bounds the run time, and lies under the floor at every corner (0.66 to 1.06 V).
set top = 1.98
set bottom = 0.6
set step = 0.02
let steps = 1 + floor(($top - $bottom) / $step + 0.5)
set steps = "$&steps"
set vddmin = 2.0
set ended = 0
set index = 0

* scan the supply down
* Read stability is not monotonic in the supply, so the scan steps rather than bisects.
* It stops at the first lost bit, below which no step can raise VDDmin, or at the floor,
* the first step whose PRE_N is under 80 % of the supply as the wordline starts. Below
* the floor the kit buffer is too slow to release the precharge, so the cell would open
* against bitlines still held high, which is not the read that the row describes. A scan
* that ends at the floor prints the step above it as a bound.
repeat $steps
  let value = $top - $step * $index
  set supply = "$&value"
  alterparam supply = $supply
  reset
  save v(xcolumn.xcell0.q) v(xcolumn.xcell0.qb) v(pre_n) v(wl0) v(xcolumn.bl)
  run
  let last = length(time) - 1
  let q_end = v(xcolumn.xcell0.q)[last]
  let qb_end = v(xcolumn.xcell0.qb)[last]
  let q_peak = vecmax(v(xcolumn.xcell0.q))
  let kept = (q_end lt $supply / 2) * (qb_end gt $supply / 2)
  let wl_level = 0.1 * $supply
  let pre_start = -1
  meas tran pre_start find v(pre_n) when v(wl0)=$&wl_level rise=1
  let ready = pre_start ge 0.8 * $supply

  * check that a read took place
  * The cell's low side must pull BL down while the wordline is open, or an open
  * access device would keep the data and pass every step.
  let bl_drop = $supply - vecmin(v(xcolumn.bl))
  echo step $supply V: BL fell by $&bl_drop V
  if bl_drop lt 0.05 * $supply
    if ready
      echo Error: BL fell by only $&bl_drop V at $supply V, so no read took place
      set ended = 3
      break
    end
  end
  if ready = 0
    echo step $supply V: floor with PRE_N at $&pre_start V as the wordline starts
    set ended = 1
    break
  end
  if kept
    echo step $supply V: kept with q peak $&q_peak V and q end $&q_end V
    set vddmin = $supply
  else
    echo step $supply V: lost with q peak $&q_peak V and q end $&q_end V
    set ended = 2
    break
  end
  destroy all
  let next = $index + 1
  set index = "$&next"
end

* report the scan
if $ended = 0
  echo no step lost the data down to the bottom of the scan at $bottom V
end
if $ended = 1
  echo no step lost the data down to the floor so the last step at $vddmin V is a bound
end
if $ended lt 3
  echo vddmin_v = $vddmin
end
.endc
.end
