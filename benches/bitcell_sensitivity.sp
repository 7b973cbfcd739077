* bit-cell margin sensitivity to threshold shifts

.include ../build/variants/bitcell_probe.sp

.param supply={vdd}

* cell with a source in series with each gate
* A source value is the gate's offset above its net: -shift for an NMOS, +shift for a PMOS.
xcell bl blb wl vdd 0 0 q qb gate_at gate_ab gate_dt gate_db gate_ut gate_ub bitcell_probe
vshift_at gate_at wl dc 0
vshift_ab gate_ab wl dc 0
vshift_dt gate_dt qb_noisy dc 0
vshift_ut gate_ut qb_noisy dc 0
vshift_db gate_db q_noisy dc 0
vshift_ub gate_ub q_noisy dc 0

* static noise on both inverter inputs, pushing q up and qb down
vnoise q_noisy q dc 0
enoise qb_noisy qb q_noisy q -1

* supply and bit lines
vsupply vdd 0 dc {supply}
vwordline wl 0 dc {supply}
vbitline bl 0 dc {supply}
vbitline_bar blb 0 dc {supply}

.control
set num_threads=1
set step = 0.02
let supply_value = @vsupply[dc]
set supply = "$&supply_value"

* read margin with q low
* The noise at which the cell loses its second state is the static noise margin.
dc vnoise 0 0.6 0.1m
meas dc flip when v(q)=v(qb) cross=1
set read_nominal = "$&flip"
destroy all

* read margin with each nmos shifted
foreach device at ab dt db
  alter vshift_$device dc = -1*$step
  dc vnoise 0 0.6 0.1m
  meas dc flip when v(q)=v(qb) cross=1
  set read_plus_$device = "$&flip"
  destroy all
  alter vshift_$device dc = 1*$step
  dc vnoise 0 0.6 0.1m
  meas dc flip when v(q)=v(qb) cross=1
  set read_minus_$device = "$&flip"
  destroy all
  alter vshift_$device dc = 0
end

* read margin with each pmos shifted
foreach device ut ub
  alter vshift_$device dc = 1*$step
  dc vnoise 0 0.6 0.1m
  meas dc flip when v(q)=v(qb) cross=1
  set read_plus_$device = "$&flip"
  destroy all
  alter vshift_$device dc = -1*$step
  dc vnoise 0 0.6 0.1m
  meas dc flip when v(q)=v(qb) cross=1
  set read_minus_$device = "$&flip"
  destroy all
  alter vshift_$device dc = 0
end

* write trip voltage of blb with q low
* blb falls until qb flips, so a higher trip voltage is an easier write.
alter vnoise dc = 0
dc vbitline_bar $supply 0 -0.1m
meas dc flip when v(q)=v(qb) cross=1
set write_nominal = "$&flip"
destroy all

* write trip voltage with each nmos shifted
foreach device at ab dt db
  alter vshift_$device dc = -1*$step
  dc vbitline_bar $supply 0 -0.1m
  meas dc flip when v(q)=v(qb) cross=1
  set write_plus_$device = "$&flip"
  destroy all
  alter vshift_$device dc = 1*$step
  dc vbitline_bar $supply 0 -0.1m
  meas dc flip when v(q)=v(qb) cross=1
  set write_minus_$device = "$&flip"
  destroy all
  alter vshift_$device dc = 0
end

* write trip voltage with each pmos shifted
foreach device ut ub
  alter vshift_$device dc = 1*$step
  dc vbitline_bar $supply 0 -0.1m
  meas dc flip when v(q)=v(qb) cross=1
  set write_plus_$device = "$&flip"
  destroy all
  alter vshift_$device dc = -1*$step
  dc vbitline_bar $supply 0 -0.1m
  meas dc flip when v(q)=v(qb) cross=1
  set write_minus_$device = "$&flip"
  destroy all
  alter vshift_$device dc = 0
end

* print margins and central differences
echo read_snm_v = $read_nominal
echo write_trip_v = $write_nominal
foreach device at ab dt db ut ub
  let sensitivity = ($read_plus_$device - $read_minus_$device) / (2 * $step)
  echo s_read_$device = $&sensitivity
  let sensitivity = ($write_plus_$device - $write_minus_$device) / (2 * $step)
  echo s_write_$device = $&sensitivity
end
.endc

.nodeset v(q)=0 v(qb)={supply}
.end
