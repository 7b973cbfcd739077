bit-cell margin and read current sensitivity to threshold shifts
.include ../build/variants/bitcell_probe.sp

.param supply={vdd}

* sleep supply of the hold margin
* VDD at tt and the settled VVSS at tt. The sleep bench starts at the DC solution
* of the sleeping macro, which put VVSS at 160.9 mV in `signoff sim
* signoff/bigkeep16.toml sleep --corner tt` at commit fe1922e. That run did not
* finish within its 45 minutes, so it printed no vvss_sleep_mv.
.param hold_vdd=1.8
.param hold_vvss=0.1609
.csparam hold_vdd={hold_vdd}
.csparam hold_vvss={hold_vvss}

* cell with a source in series with each gate
* Each source lowers an NMOS gate or raises a PMOS gate by its value, so the
* value is the threshold shift and a positive one weakens the device.
xcell bl blb wl vdd vvss 0 q qb gate_at gate_ab gate_dt gate_db gate_ut gate_ub bitcell_probe
vshift_access_t wl gate_at dc 0
vshift_access_b wl gate_ab dc 0
vshift_down_t qb_noisy gate_dt dc 0
vshift_down_b q_noisy gate_db dc 0
vshift_up_t gate_ut qb_noisy dc 0
vshift_up_b gate_ub q_noisy dc 0

* static noise on both inverter inputs
* The pair pushes q up and qb down, against the stored q low. The DC sweeps set
* its value, and the hold margin's transient ramps it.
vnoise q_noisy q dc 0 pwl(0 0 90u 0.9)
enoise qb_noisy qb q_noisy q -1

* supply, virtual ground, wordline and bitlines
vsupply vdd 0 dc {supply}
vvirtual vvss 0 dc 0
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

* hold margin with q low, in sleep
* The wordline is low, and the bitlines are at VSS, where the precharge devices
* pull them while VDDP is at 0 V. The NMOS bodies stay at VSS. The noise ramps at
* 10 mV/us in a transient rather than a DC sweep. Under the sign-off settings the
* DC sweep of this state fell back to gmin stepping at about 800 of its points and
* jumped between the cell's states, so it flipped 200 mV early at tt.
alter vsupply dc = $&hold_vdd
alter vvirtual dc = $&hold_vvss
alter vwordline dc = 0
alter vbitline dc = 0
alter vbitline_bar dc = 0
echo hold_vdd_v = $&hold_vdd
echo hold_vvss_v = $&hold_vvss
tran 10n 90u 0 50n
meas tran hold_time when v(q)=v(qb) cross=1
let hold_flip = hold_time * 0.9 / 90e-6
set hold_nominal = "$&hold_flip"
destroy all
echo hold_snm_v = $hold_nominal

foreach device access_t access_b down_t down_b up_t up_b
  alter vshift_$device dc = $step
  tran 10n 90u 0 50n
  meas tran hold_time when v(q)=v(qb) cross=1
  let hold_flip = hold_time * 0.9 / 90e-6
  set hold_plus = "$&hold_flip"
  destroy all
  alter vshift_$device dc = -1*$step
  tran 10n 90u 0 50n
  meas tran hold_time when v(q)=v(qb) cross=1
  let hold_flip = hold_time * 0.9 / 90e-6
  set hold_minus = "$&hold_flip"
  destroy all
  alter vshift_$device dc = 0
  let sensitivity = ($hold_plus - $hold_minus) / (2 * $step)
  echo s_hold_$device = $&sensitivity
end
.endc
.end
