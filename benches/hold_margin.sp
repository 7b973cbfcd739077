retention 3-sigma cell hold margin in sleep
.include ../build/variants/bitcell_hold3s_open.sp
.include ../build/variants/bitcell_probe.sp

* settled VVSS of the corner's sleep, from its sleep bench run
.param vvss_sleep=0

* supplies
* The cells hold their data between VDD and VVSS with their NMOS bodies at VSS, as
* in the array. The wordline is low, and the bitlines are at VSS, where the
* precharge devices pull them while VDDP is at 0 V.
vsupply vdd 0 dc {vdd}
vvirtual vvss 0 dc {vvss_sleep}
vwordline wl 0 dc 0
vbitline bl 0 dc 0
vbitline_bar blb 0 dc 0

* static noise on both inverter inputs of each cell
* noise_low pushes q up and qb down, against a stored q low, and noise_high the
* other way, against a stored q high. The noise ramps at 10 mV/us in a transient,
* because a DC sweep of a cell in hold fell back to gmin stepping and jumped
* between its states under the sign-off settings.
vnoise noise_low 0 pwl(0 0 90u 0.9)
enoise noise_high 0 noise_low 0 -1

* 3-sigma cell holding q low, its weak state
xweak_low bl blb wl vdd vvss 0 q_low qb_low wl wl qb_low_noisy q_low_noisy qb_low_noisy q_low_noisy bitcell_hold3s_open
eweak_low_q q_low_noisy q_low noise_low 0 1
eweak_low_qb qb_low_noisy qb_low noise_low 0 -1

* 3-sigma cell holding q high
xweak_high bl blb wl vdd vvss 0 q_high qb_high wl wl qb_high_noisy q_high_noisy qb_high_noisy q_high_noisy bitcell_hold3s_open
eweak_high_q q_high_noisy q_high noise_high 0 1
eweak_high_qb qb_high_noisy qb_high noise_high 0 -1

* cell without shifts holding q low
xnominal bl blb wl vdd vvss 0 q_nominal qb_nominal wl wl qb_nominal_noisy q_nominal_noisy qb_nominal_noisy q_nominal_noisy bitcell_probe
enominal_q q_nominal_noisy q_nominal noise_low 0 1
enominal_qb qb_nominal_noisy qb_nominal noise_low 0 -1

.nodeset v(q_low)={vvss_sleep} v(qb_low)={vdd} v(q_high)={vdd} v(qb_high)={vvss_sleep} v(q_nominal)={vvss_sleep} v(qb_nominal)={vdd}

.control
set num_threads=1
set filetype=binary
let supply = @vsupply[dc]
let virtual = @vvirtual[dc]
echo hold_vdd_v = $&supply
echo hold_vvss_v = $&virtual
tran 10n 90u 0 50n
write hold_margin.raw v(noise_low) v(q_low) v(qb_low) v(q_high) v(qb_high) v(q_nominal) v(qb_nominal)
.endc
.end
