bigkeep16 sense amplifier offset
.include ../cells/column.sp

* differential and test sources
* dv is the bitline differential, BL minus BLB, that the search sets. shift adds
* a fixed source in series with the BL input, and leak draws a fixed current
* from the BL side as cell leakage would. Both stay 0 outside the search tests.
.param dv=0
.param shift=0
.param leak=0

* supplies
vsupply vddp 0 {vdd}
vdrive vdrv 0 {vdd}

* column under test
* Wordlines and write pulls stay low and precharge stays off, as at the moment of sensing.
xcolumn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddp wbl wblb iso sae sat sab vddp vddp 0 0 column

* io of the same bit
* The data latch is held open on d low, so write gating keeps wbl and wblb low.
xio 0 0 vddp vddp sat sab sae 0 wbl wblb q vddp 0 io
xload_q q vdrv 0 0 vdrv vdrv q_out sky130_fd_sc_hd__and2_1
cwire_q q 0 20f

* differential drive
* The column keeps its bitlines inside, so the differential is set on sat and sab
* and reaches the bitlines through the open isolation devices at the operating
* point. The lower input sits dv below VDD as after a read. The 200 kohm feeds
* load the latch a little, moving the offset by 0.2 mV at most against 1 Mohm.
* Cell leakage through the feeds moves the bitlines from the drive (0.39 mV at
* fs_hot in one run), so the search reports the differential that the bitlines
* held at each bracket end, less the test shift, not the drive.
vbl_level bl_level 0 {vdd - (abs(dv) - dv)/2}
vblb_level blb_level 0 {vdd - (abs(dv) + dv)/2}
vshift bl_shifted bl_level {shift}
rbl_feed bl_shifted sat 200k
rblb_feed blb_level sab 200k
ileak sat 0 {leak}

* isolation and enable
* ISO and SAE come from taps of one kit chain, so their gap follows the corner as
* the product chain does. ISO stands at 60 to 65 % of VDD when SAE crosses 25 %,
* against 61 to 73 % in the macro.
vstart start_in 0 pwl(0 0 50p 0 250p {vdd})
xdrive_start start_in 0 0 vdrv vdrv start sky130_fd_sc_hd__buf_2
xchain1 start 0 0 vdrv vdrv chain1 sky130_fd_sc_hd__inv_1
xchain2 chain1 0 0 vdrv vdrv chain2 sky130_fd_sc_hd__inv_1
xchain3 chain2 0 0 vdrv vdrv chain3 sky130_fd_sc_hd__inv_1
xdrive_iso chain2 0 0 vdrv vdrv iso sky130_fd_sc_hd__buf_6
xdrive_sae chain3 0 0 vdrv vdrv sae sky130_fd_sc_hd__inv_6

* other columns
* 15 columns of gate charge (1.8 fF a column on ISO, 3.6 fF on SAE at tt) and 12 fF of wire
ciso_rest iso 0 39f
csae_rest sae 0 65f

* stored data
* half the cells hold each value, so cell leakage loads both bitlines alike
.ic v(xcolumn.xcell0.q)=0 v(xcolumn.xcell1.qb)=0 v(xcolumn.xcell2.q)=0 v(xcolumn.xcell3.qb)=0
.ic v(xcolumn.xcell4.q)=0 v(xcolumn.xcell5.qb)=0 v(xcolumn.xcell6.q)=0 v(xcolumn.xcell7.qb)=0
.ic v(xcolumn.xcell8.q)=0 v(xcolumn.xcell9.qb)=0 v(xcolumn.xcell10.q)=0 v(xcolumn.xcell11.qb)=0
.ic v(xcolumn.xcell12.q)=0 v(xcolumn.xcell13.qb)=0 v(xcolumn.xcell14.q)=0 v(xcolumn.xcell15.qb)=0
.ic v(xio.data)=0

.control
set num_threads=1
save v(sat) v(sab) v(vddp) v(bl_shifted) v(blb_level) v(xcolumn.bl) v(xcolumn.blb)

* set up the search
* The search state lives in the const plot, which survives destroy. The bracket
* spans about eight offset sigmas either way, and both ends are run first. Every
* probe is a point of a grid of 128 cells over the bracket, and the search stops
* when its ends are neighbours, 0.78 mV apart. That is the bracket a bisection
* reaches in seven halvings, so the figures stay those of a bisection. Each figure
* lies within 0.4 mV of the flip, which adds under 0.01 mV to a 6 mV sigma in
* quadrature.
setplot const
let supply = @vsupply[dc]
let origin = -0.05
let cell = 0.1/128
let lower_index = 0
let upper_index = 128
let lower = origin
let upper = origin + upper_index * cell
let limit_error = 2e-3
let lower_error = 0
let upper_error = 0
let sample_at = 0
let last_probe = 0
let last_level = 0
let previous_probe = 0
let previous_level = 0
let interpolated = 0
let interpolated_limit = 6
let step = 0
let step_limit = 16
let failed = 0

* bracket, then interpolate
* After the two ends, each probe is the grid point nearest to where the secant
* through the last two runs puts a zero of the early latch differential, kept
* inside the bracket. That zero can lie up to about 1 mV from the flip of the
* final decision, so a probe on an end is moved one cell inward instead. Only the
* final decision of a run moves the bracket. After six interpolated runs, or when
* the secant does not rise, the search bisects.
while upper_index - lower_index > 1
  if step >= step_limit
    echo "Error: the offset search did not close its bracket in $&step_limit runs"
    let failed = 1
    break
  end
  destroy all
  setplot const
  if step = 0
    let index = lower_index
  else
    if step = 1
      let index = upper_index
    else
      let index = floor((lower_index + upper_index)/2)
      let slope = (last_level - previous_level)/(last_probe - previous_probe)
      if interpolated < interpolated_limit
        if slope > 0
          let estimate = last_probe - last_level/slope
          let guess = floor((estimate - origin)/cell + 0.5)
          let guess = guess * (guess gt lower_index) + (lower_index + 1) * (guess le lower_index)
          let guess = guess * (guess lt upper_index) + (upper_index - 1) * (guess ge upper_index)
          let index = guess
          let interpolated = interpolated + 1
        end
      end
    end
  end
  let probe = origin + index * cell

  * set the drive and run
  * The sources are altered in place, so the column keeps its mismatch draw and is
  * not loaded again. The operating point then starts from the last run, so a probe
  * within microvolts of the flip can resolve the other way than after a reload.
  let bl_drive = supply - (abs(probe) - probe)/2
  let blb_drive = supply - (abs(probe) + probe)/2
  alter vbl_level dc = $&bl_drive
  alter vblb_level dc = $&blb_drive
  tran 10p 2.5n

  * read the decision at the end of the run
  let last = length(time) - 1
  let latch = v(sat) - v(sab)
  let margin = latch[last]
  * drive differential less the bitline differential, at the operating point
  let drive_error = v(bl_shifted)[0] - v(blb_level)[0] - v(xcolumn.bl)[0] + v(xcolumn.blb)[0]
  let full = v(vddp)[0]/2
  let step = step + 1

  * time the early differential on the low end
  * The latch differential is read where the run at -50 mV has regenerated to a
  * quarter of the supply. There it follows dv about linearly near the flip at
  * every corner, while the end of the run shows only the decision. Both instants
  * are interpolated by hand, because meas would print them as figures.
  if step = 1
    if margin < -full
      let quarter = -full/2
      let before = floor(mean(latch gt quarter) * length(latch) + 0.5)
      let sample_at = time[before - 1] + (time[before] - time[before - 1]) * (quarter - latch[before - 1]) / (latch[before] - latch[before - 1])
    end
  end
  let before = floor(mean(time lt sample_at) * length(time) + 0.5)
  let early = latch[before - 1] + (latch[before] - latch[before - 1]) * (sample_at - time[before - 1]) / (time[before] - time[before - 1])
  let previous_probe = last_probe
  let previous_level = last_level
  let last_probe = probe
  let last_level = early
  echo "offset search step $&step: dv $&probe V, early differential $&early V, latch margin $&margin V, drive error $&drive_error V"

  * check the drive and the bracket
  * The feeds must hold the bitlines within 2 mV of the drive, so that the latch
  * sees the differential of a read and not one that leakage sets, and both ends
  * of the range must resolve fully and in the right direction.
  if abs(drive_error) > limit_error
    echo "Error: the bitlines sit $&drive_error V away from the drive"
    let failed = 1
    break
  end
  if step = 1
    let lower_error = drive_error
    if margin > -full
      echo "Error: the latch does not resolve low at dv of -50 mV"
      let failed = 1
      break
    end
  end
  if step = 2
    let upper_error = drive_error
    if margin < full
      echo "Error: the latch does not resolve high at dv of +50 mV"
      let failed = 1
      break
    end
  end

  * move the end on the side of the decision
  if step > 2
    if margin > 0
      let upper_index = index
      let upper = probe
      let upper_error = drive_error
    else
      let lower_index = index
      let lower = probe
      let lower_error = drive_error
    end
  end
end

* report the flip
* Each bracket end counts as dv less its drive error. That is the bitline
* differential less the test shift, so the figure is referred to the bitlines
* and a shift on BL still moves it by minus the shift.
if failed = 0
  let offset_mv = 1000*(lower - lower_error + upper - upper_error)/2
  echo "offset search: $&step runs, bracket $&lower to $&upper V"
  print offset_mv
end
.endc
.end
