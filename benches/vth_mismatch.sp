* bit-cell device threshold spread

* devices of one bit cell
* Every device has its own drain source, so its current reads alone. The
* sizes and junctions are those of cells/bitcell.sp, with |Vds| = 0.1 V and
* the body on the source.
vgate gate 0 0
egate_p gate_p 0 gate 0 -1

vd_access_t d_access_t 0 0.1
vd_access_b d_access_b 0 0.1
xaccess_t d_access_t gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.061 as=0.061 pd=0.71 ps=0.71
xaccess_b d_access_b gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.061 as=0.061 pd=0.71 ps=0.71

vd_down_t d_down_t 0 0.1
vd_down_b d_down_b 0 0.1
xdown_t d_down_t gate 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13
xdown_b d_down_b gate 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.13 ps=1.13

vd_up_t d_up_t 0 -0.1
vd_up_b d_up_b 0 -0.1
xup_t d_up_t gate_p 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.061 as=0.061 pd=0.71 ps=0.71
xup_b d_up_b gate_p 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.061 as=0.061 pd=0.71 ps=0.71

* constant-current threshold
* Each current is divided by W/L, so the criterion is 100 nA times W/L:
* 233 nA for access, 560 nA for pull-down and 120 nA for pull-up devices.
.control
set num_threads=1
dc vgate 0 1.2 0.5m
let j_access_t = -i(vd_access_t) * 0.18 / 0.42
let j_access_b = -i(vd_access_b) * 0.18 / 0.42
let j_down_t = -i(vd_down_t) * 0.15 / 0.84
let j_down_b = -i(vd_down_b) * 0.15 / 0.84
let j_up_t = i(vd_up_t) * 0.35 / 0.42
let j_up_b = i(vd_up_b) * 0.35 / 0.42
meas dc vth_access_t when j_access_t=100n cross=1
meas dc vth_access_b when j_access_b=100n cross=1
meas dc vth_down_t when j_down_t=100n cross=1
meas dc vth_down_b when j_down_b=100n cross=1
meas dc vth_up_t when j_up_t=100n cross=1
meas dc vth_up_b when j_up_b=100n cross=1
let vth_access_t_mv = 1000 * vth_access_t
let vth_access_b_mv = 1000 * vth_access_b
let vth_down_t_mv = 1000 * vth_down_t
let vth_down_b_mv = 1000 * vth_down_b
let vth_up_t_mv = 1000 * vth_up_t
let vth_up_b_mv = 1000 * vth_up_b
print vth_access_t_mv vth_access_b_mv vth_down_t_mv vth_down_b_mv vth_up_t_mv vth_up_b_mv
.endc
.end
