bigkeep16 input set-up and hold times
.include ../cells/column.sp
.include ../build/variants/missing_columns.sp

* solver
* KLU runs this small slice three times faster than the default solver.
.option klu

* supplies
vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}
vhalf half 0 {vdd/2}

* drive the inputs
* Kit buffers with 200 ps edges at their inputs, as in the macro harness. The search
* rewrites the input sources before every run.
vclk clk_in 0 pwl(0 0 1.7n 0 1.9n {vdd})
vce ce_in 0 pwl(0 0)
vwe we_in 0 pwl(0 0)
va a_in 0 pwl(0 0)
vd d_in 0 pwl(0 0)
xdrive_clk clk_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__clkbuf_4
xdrive_ce ce_in 0 0 vdrv vdrv ce sky130_fd_sc_hd__buf_2
xdrive_we we_in 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
xdrive_a0 a_in 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
xdrive_a1 0 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
xdrive_a2 0 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
xdrive_a3 0 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
xdrive_d d_in 0 0 vdrv vdrv d sky130_fd_sc_hd__buf_2
xdrive_sleep 0 0 0 vdrv vdrv sleep sky130_fd_sc_hd__buf_2

* macro blocks
* The timing block, the whole decoder with its four address latches, one column and
* one data bit, as in the write-margin bench. The other 15 columns and data bits are
* lumped loads, so the latch clock carries all 22 latches and its wire.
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
* half the cells hold each value, and the output latch starts low
.ic v(xcolumn.xcell0.q)=0 v(xcolumn.xcell1.qb)=0 v(xcolumn.xcell2.q)=0 v(xcolumn.xcell3.qb)=0
.ic v(xcolumn.xcell4.q)=0 v(xcolumn.xcell5.qb)=0 v(xcolumn.xcell6.q)=0 v(xcolumn.xcell7.qb)=0
.ic v(xcolumn.xcell8.q)=0 v(xcolumn.xcell9.qb)=0 v(xcolumn.xcell10.q)=0 v(xcolumn.xcell11.qb)=0
.ic v(xcolumn.xcell12.q)=0 v(xcolumn.xcell13.qb)=0 v(xcolumn.xcell14.q)=0 v(xcolumn.xcell15.qb)=0
.ic v(xio.data)=0

.control
set num_threads=1
set sources = ( vce vwe va vd )
set pins = ( ce we a0 d )
set latches = ( xtiming.cel xtiming.wel xdecoder.al0 xio.dl )
save v(clk) v(half) v(ce) v(we) v(a0) v(d) v(xtiming.cel) v(xtiming.wel) v(xdecoder.al0) v(xio.dl)

* set up the searches
* Offsets are from the rising clock edge, at the sources while searching and at the
* pins in the figures. Every class starts from a bracket of 1.5 ns either side of the
* edge, which the first two runs of each direction check. The four classes are
* searched side by side, each input at its own probe. A run ends 2.5 ns after the
* clock edge, well after the latest probe has settled in its latch. The search state
* lives in the const plot, which survives destroy.
setplot const
let supply = @vsupply[dc]
let clock_at = 1.7e-9
let edge = 200e-12
let range = 1.5e-9
let halvings = ceil(log(2 * range / 20e-12) / log(2))
let finest = 2 * range
let count = 0
while count < halvings
  let finest = finest / 2
  let count = count + 1
end
let failed = 0
let setup_worst = vector(4) * 0 - 1
let hold_worst = vector(4) * 0 - 1
let taken = vector(4)
let clean = vector(4)
let pin_offset = vector(4)

foreach direction 1 0
  let old = (1 - $direction) * supply
  let new = supply - old
  let setup_lower = vector(4) * 0 - range
  let setup_upper = vector(4) * 0 + range
  let hold_lower = vector(4) * 0 - range
  let hold_upper = vector(4) * 0 + range
  let setup_pin = vector(4)
  let hold_pin = vector(4)
  let passes = 2 + 2 * halvings
  let pass = 0

  while pass < passes
    * choose the probes
    if pass = 0
      let probe = setup_lower
    end
    if pass = 1
      let probe = setup_upper
    end
    if pass > 1
      if pass < 2 + halvings
        let probe = (setup_lower + setup_upper) / 2
      else
        let probe = (hold_lower + hold_upper) / 2
      end
    end

    * move each input to its probe and run
    let position = 1
    while position < 5
      let start = clock_at + probe[position - 1]
      let stop = start + edge
      set source = $sources[$&position]
      alter $source pwl = [ 0 $&old $&start $&old $&stop $&new ]
      let position = position + 1
    end
    destroy all
    tran 10p 4.2n 0 20p

    * read the pins and the latches
    * taken: the latch ends on the new value. clean: it never crossed half supply,
    * so nothing that follows the latch saw the change.
    meas tran clock_pin when v(clk)=v(half) rise=1
    let last = length(time) - 1
    let level = v(half)[0]
    let position = 1
    while position < 5
      set pin = $pins[$&position]
      set latch = $latches[$&position]
      meas tran input_pin when v($pin)=v(half) cross=1
      let final = v($latch)[last]
      if $direction = 1
        let moved = vecmax(v($latch)) gt level
        let ended_new = final gt level
      else
        let moved = vecmin(v($latch)) lt level
        let ended_new = final lt level
      end
      let index = position - 1
      let taken[index] = ended_new
      let clean[index] = 1 - moved
      let pin_offset[index] = input_pin - clock_pin
      let position = position + 1
    end
    let probe_ps = 1e12 * probe
    echo input timing rise $direction pass $&pass: probes $&probe_ps ps taken $&taken clean $&clean

    * check the bracket
    if pass = 0
      let setup_pin = pin_offset
      if mean(taken) < 1
        echo Error: an input that changes 1.5 ns ahead of the clock edge is not taken
        let failed = 1
        break
      end
    end
    if pass = 1
      let hold_pin = pin_offset
      if mean(clean) < 1
        echo Error: an input that changes 1.5 ns after the clock edge reaches its latch output
        let failed = 1
        break
      end
    end

    * halve the brackets
    * A set-up probe inside a hold bracket also moves that bracket. Every probe is a
    * point of the same halving grid, so the hold search ends in the cell that it
    * would reach alone, in fewer runs.
    if pass > 1
      if pass < 2 + halvings
        let setup_lower = taken * probe + (1 - taken) * setup_lower
        let setup_upper = (1 - taken) * probe + taken * setup_upper
        let setup_pin = taken * pin_offset + (1 - taken) * setup_pin
        let inside = (probe gt hold_lower) * (probe lt hold_upper)
        let hold_upper = inside * clean * probe + (1 - inside * clean) * hold_upper
        let hold_lower = inside * (1 - clean) * probe + (1 - inside * (1 - clean)) * hold_lower
        let hold_pin = inside * clean * pin_offset + (1 - inside * clean) * hold_pin
      else
        let open = (hold_upper - hold_lower) gt 1.5 * finest
        let hold_upper = open * (clean * probe + (1 - clean) * hold_upper) + (1 - open) * hold_upper
        let hold_lower = open * ((1 - clean) * probe + clean * hold_lower) + (1 - open) * hold_lower
        let hold_pin = open * (clean * pin_offset + (1 - clean) * hold_pin) + (1 - open) * hold_pin
      end

      * count the hold halvings that the widest bracket still needs
      if pass = 1 + halvings
        let widest = vecmax(hold_upper - hold_lower)
        let needed = floor(log(widest / finest) / log(2) + 0.5)
        let passes = 2 + halvings + needed
        let hold_width_ps = 1e12 * (hold_upper - hold_lower)
        echo input timing rise $direction: hold brackets $&hold_width_ps ps wide after the set-up search, $&needed halvings to go
      end
    end
    let pass = pass + 1
  end
  if failed = 1
    break
  end

  * keep the worse direction
  * Set-up is the pin time of the latest change still taken, counted before the edge.
  * Hold is the pin time of the earliest change still ignored, counted after it.
  let setup_now = 0 - setup_pin
  let hold_now = hold_pin
  let later = setup_now gt setup_worst
  let setup_worst = later * setup_now + (1 - later) * setup_worst
  let later = hold_now gt hold_worst
  let hold_worst = later * hold_now + (1 - later) * hold_worst
  let setup_now_ps = 1e12 * setup_now
  let hold_now_ps = 1e12 * hold_now
  echo input timing rise $direction: set-up of ce we a d $&setup_now_ps ps and hold $&hold_now_ps ps
end

* report the worse direction of each class
if failed = 0
  let setup_ce_ps = 1e12 * setup_worst[0]
  let setup_we_ps = 1e12 * setup_worst[1]
  let setup_a_ps = 1e12 * setup_worst[2]
  let setup_d_ps = 1e12 * setup_worst[3]
  let hold_ce_ps = 1e12 * hold_worst[0]
  let hold_we_ps = 1e12 * hold_worst[1]
  let hold_a_ps = 1e12 * hold_worst[2]
  let hold_d_ps = 1e12 * hold_worst[3]
  print setup_ce_ps setup_we_ps setup_a_ps setup_d_ps
  print hold_ce_ps hold_we_ps hold_a_ps hold_d_ps
end
.endc
.end
