bit-cell margin and read current sensitivity to threshold shifts
.include ../build/variants/bitcell_probe.sp

.param supply={vdd}

* cell with a source in series with each gate
* Each source lowers an NMOS gate or raises a PMOS gate by its value, so the
* value is the threshold shift and a positive one weakens the device.
xcell bl blb wl vdd 0 0 q qb gate_at gate_ab gate_dt gate_db gate_ut gate_ub bitcell_probe
vshift_access_t wl gate_at dc 0
vshift_access_b wl gate_ab dc 0
vshift_down_t qb_noisy gate_dt dc 0
vshift_down_b q_noisy gate_db dc 0
vshift_up_t gate_ut qb_noisy dc 0
vshift_up_b gate_ub q_noisy dc 0

* static noise on both inverter inputs
* The pair pushes q up and qb down, against the stored q low.
vnoise q_noisy q dc 0
enoise qb_noisy qb q_noisy q -1

* supply, wordline and bitlines
vsupply vdd 0 dc {supply}
vwordline wl 0 dc {supply}
vbitline bl 0 dc {supply}
vbitline_bar blb 0 dc {supply}

.nodeset v(q)=0 v(qb)={supply}

.control
set num_threads=1
set step = 0.02
let supply_value = @vsupply[dc]
set supply = "$&supply_value"
echo supply_v = $supply

* read margin with q low
* The noise at which q and qb cross is the static noise margin of the read.
dc vnoise 0 0.7 0.1m
meas dc read_flip when v(q)=v(qb) cross=1
set read_nominal = "$&read_flip"
destroy all

* write margin with q low
* blb falls until the cell flips, so a higher trip voltage is an easier write.
dc vbitline_bar $supply 0 -0.1m
meas dc write_flip when v(q)=v(qb) cross=1
set write_nominal = "$&write_flip"
destroy all

* read current with q low
* The current that bl's source delivers is the current that the cell sinks.
op
let current = -1e6 * vbitline#branch
set current_nominal = "$&current"
destroy all

echo read_snm_v = $read_nominal
echo write_trip_v = $write_nominal
echo read_current_ua = $current_nominal

* shift each device both ways
foreach device access_t access_b down_t down_b up_t up_b
  alter vshift_$device dc = $step
  dc vnoise 0 0.7 0.1m
  meas dc read_flip when v(q)=v(qb) cross=1
  set read_plus = "$&read_flip"
  destroy all
  dc vbitline_bar $supply 0 -0.1m
  meas dc write_flip when v(q)=v(qb) cross=1
  set write_plus = "$&write_flip"
  destroy all
  op
  let current = -1e6 * vbitline#branch
  set current_plus = "$&current"
  destroy all

  alter vshift_$device dc = -1*$step
  dc vnoise 0 0.7 0.1m
  meas dc read_flip when v(q)=v(qb) cross=1
  set read_minus = "$&read_flip"
  destroy all
  dc vbitline_bar $supply 0 -0.1m
  meas dc write_flip when v(q)=v(qb) cross=1
  set write_minus = "$&write_flip"
  destroy all
  op
  let current = -1e6 * vbitline#branch
  set current_minus = "$&current"
  destroy all

  alter vshift_$device dc = 0
  let sensitivity = ($read_plus - $read_minus) / (2 * $step)
  echo s_read_$device = $&sensitivity
  let sensitivity = ($write_plus - $write_minus) / (2 * $step)
  echo s_write_$device = $&sensitivity
  let sensitivity = ($current_plus - $current_minus) / (2 * $step)
  echo s_current_$device = $&sensitivity
end
.endc
.end
