* device off and on currents

* devices under test
* Each device has its own drain source so that its current reads alone.
* Drains swing to the opposite rail, so |Vds| = vdd in both tests.
.param w042_ad=0.061 w042_pd=0.71
.param w084_ad=0.122 w084_pd=1.13
.param w1_ad=0.29 w1_pd=2.58

vdd vdd 0 {vdd}

* pfet_01v8 cell sizes
vgp_off gp_off 0 {vdd}
vgp_on gp_on 0 0
vd_p042_015_off dp1 0 0
vd_p042_025_off dp2 0 0
vd_p042_035_off dp3 0 0
vd_p042_050_off dp4 0 0
xp042_015_off dp1 gp_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=w042_ad as=w042_ad pd=w042_pd ps=w042_pd
xp042_025_off dp2 gp_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=w042_ad as=w042_ad pd=w042_pd ps=w042_pd
xp042_035_off dp3 gp_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=w042_ad as=w042_ad pd=w042_pd ps=w042_pd
xp042_050_off dp4 gp_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=w042_ad as=w042_ad pd=w042_pd ps=w042_pd
vd_p042_015_on dq1 0 0
vd_p042_025_on dq2 0 0
vd_p042_035_on dq3 0 0
vd_p042_050_on dq4 0 0
xp042_015_on dq1 gp_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=w042_ad as=w042_ad pd=w042_pd ps=w042_pd
xp042_025_on dq2 gp_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=w042_ad as=w042_ad pd=w042_pd ps=w042_pd
xp042_035_on dq3 gp_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=w042_ad as=w042_ad pd=w042_pd ps=w042_pd
xp042_050_on dq4 gp_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=w042_ad as=w042_ad pd=w042_pd ps=w042_pd

* nfet_01v8 cell sizes
vgn_off gn_off 0 0
vgn_on gn_on 0 {vdd}
vd_n042_015_off dn1 0 {vdd}
vd_n042_018_off dn2 0 {vdd}
vd_n084_015_off dn3 0 {vdd}
xn042_015_off dn1 gn_off 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=w042_ad as=w042_ad pd=w042_pd ps=w042_pd
xn042_018_off dn2 gn_off 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=w042_ad as=w042_ad pd=w042_pd ps=w042_pd
xn084_015_off dn3 gn_off 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=w084_ad as=w084_ad pd=w084_pd ps=w084_pd
vd_n042_015_on dm1 0 {vdd}
vd_n042_018_on dm2 0 {vdd}
vd_n084_015_on dm3 0 {vdd}
xn042_015_on dm1 gn_on 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=w042_ad as=w042_ad pd=w042_pd ps=w042_pd
xn042_018_on dm2 gn_on 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=w042_ad as=w042_ad pd=w042_pd ps=w042_pd
xn084_015_on dm3 gn_on 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=w084_ad as=w084_ad pd=w084_pd ps=w084_pd

* header candidates, 1 um
vd_h1_015_off dh1 0 0
vd_h1_035_off dh2 0 0
vd_h1_050_off dh3 0 0
vd_s1_015_off ds1 0 0
vd_s1_035_off ds2 0 0
vd_s1_050_off ds3 0 0
xh1_015_off dh1 gp_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=w1_ad as=w1_ad pd=w1_pd ps=w1_pd
xh1_035_off dh2 gp_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.35 ad=w1_ad as=w1_ad pd=w1_pd ps=w1_pd
xh1_050_off dh3 gp_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=w1_ad as=w1_ad pd=w1_pd ps=w1_pd
xs1_015_off ds1 gp_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=w1_ad as=w1_ad pd=w1_pd ps=w1_pd
xs1_035_off ds2 gp_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=w1_ad as=w1_ad pd=w1_pd ps=w1_pd
xs1_050_off ds3 gp_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=w1_ad as=w1_ad pd=w1_pd ps=w1_pd
vd_h1_015_on eh1 0 0
vd_h1_035_on eh2 0 0
vd_h1_050_on eh3 0 0
vd_s1_015_on es1 0 0
vd_s1_035_on es2 0 0
vd_s1_050_on es3 0 0
xh1_015_on eh1 gp_on vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=w1_ad as=w1_ad pd=w1_pd ps=w1_pd
xh1_035_on eh2 gp_on vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.35 ad=w1_ad as=w1_ad pd=w1_pd ps=w1_pd
xh1_050_on eh3 gp_on vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=w1_ad as=w1_ad pd=w1_pd ps=w1_pd
xs1_015_on es1 gp_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=w1_ad as=w1_ad pd=w1_pd ps=w1_pd
xs1_035_on es2 gp_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=w1_ad as=w1_ad pd=w1_pd ps=w1_pd
xs1_050_on es3 gp_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=w1_ad as=w1_ad pd=w1_pd ps=w1_pd

* footer candidate, 1 um
vd_f1_015_off df1 0 {vdd}
vd_f1_015_on ef1 0 {vdd}
xf1_015_off df1 gn_off 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=w1_ad as=w1_ad pd=w1_pd ps=w1_pd
xf1_015_on ef1 gn_on 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=w1_ad as=w1_ad pd=w1_pd ps=w1_pd

* keep the off currents clear of the solver floor of gmin times VDD
.option gmin=1e-15

.control
set num_threads=1
op

* print off currents in pA
let ioff_pfet_w042_l015_pa = abs(i(vd_p042_015_off)) * 1e12
let ioff_pfet_w042_l025_pa = abs(i(vd_p042_025_off)) * 1e12
let ioff_pfet_w042_l035_pa = abs(i(vd_p042_035_off)) * 1e12
let ioff_pfet_w042_l050_pa = abs(i(vd_p042_050_off)) * 1e12
let ioff_nfet_w042_l015_pa = abs(i(vd_n042_015_off)) * 1e12
let ioff_nfet_w042_l018_pa = abs(i(vd_n042_018_off)) * 1e12
let ioff_nfet_w084_l015_pa = abs(i(vd_n084_015_off)) * 1e12
let ioff_pfet_hvt_w1_l015_pa = abs(i(vd_h1_015_off)) * 1e12
let ioff_pfet_hvt_w1_l035_pa = abs(i(vd_h1_035_off)) * 1e12
let ioff_pfet_hvt_w1_l050_pa = abs(i(vd_h1_050_off)) * 1e12
let ioff_pfet_w1_l015_pa = abs(i(vd_s1_015_off)) * 1e12
let ioff_pfet_w1_l035_pa = abs(i(vd_s1_035_off)) * 1e12
let ioff_pfet_w1_l050_pa = abs(i(vd_s1_050_off)) * 1e12
let ioff_nfet_w1_l015_pa = abs(i(vd_f1_015_off)) * 1e12
echo "ioff_pfet_w042_l015_pa = $&ioff_pfet_w042_l015_pa"
echo "ioff_pfet_w042_l025_pa = $&ioff_pfet_w042_l025_pa"
echo "ioff_pfet_w042_l035_pa = $&ioff_pfet_w042_l035_pa"
echo "ioff_pfet_w042_l050_pa = $&ioff_pfet_w042_l050_pa"
echo "ioff_nfet_w042_l015_pa = $&ioff_nfet_w042_l015_pa"
echo "ioff_nfet_w042_l018_pa = $&ioff_nfet_w042_l018_pa"
echo "ioff_nfet_w084_l015_pa = $&ioff_nfet_w084_l015_pa"
echo "ioff_pfet_hvt_w1_l015_pa = $&ioff_pfet_hvt_w1_l015_pa"
echo "ioff_pfet_hvt_w1_l035_pa = $&ioff_pfet_hvt_w1_l035_pa"
echo "ioff_pfet_hvt_w1_l050_pa = $&ioff_pfet_hvt_w1_l050_pa"
echo "ioff_pfet_w1_l015_pa = $&ioff_pfet_w1_l015_pa"
echo "ioff_pfet_w1_l035_pa = $&ioff_pfet_w1_l035_pa"
echo "ioff_pfet_w1_l050_pa = $&ioff_pfet_w1_l050_pa"
echo "ioff_nfet_w1_l015_pa = $&ioff_nfet_w1_l015_pa"

* print on currents in uA
let ion_pfet_w042_l015_ua = abs(i(vd_p042_015_on)) * 1e6
let ion_pfet_w042_l025_ua = abs(i(vd_p042_025_on)) * 1e6
let ion_pfet_w042_l035_ua = abs(i(vd_p042_035_on)) * 1e6
let ion_pfet_w042_l050_ua = abs(i(vd_p042_050_on)) * 1e6
let ion_nfet_w042_l015_ua = abs(i(vd_n042_015_on)) * 1e6
let ion_nfet_w042_l018_ua = abs(i(vd_n042_018_on)) * 1e6
let ion_nfet_w084_l015_ua = abs(i(vd_n084_015_on)) * 1e6
let ion_pfet_hvt_w1_l015_ua = abs(i(vd_h1_015_on)) * 1e6
let ion_pfet_hvt_w1_l035_ua = abs(i(vd_h1_035_on)) * 1e6
let ion_pfet_hvt_w1_l050_ua = abs(i(vd_h1_050_on)) * 1e6
let ion_pfet_w1_l015_ua = abs(i(vd_s1_015_on)) * 1e6
let ion_pfet_w1_l035_ua = abs(i(vd_s1_035_on)) * 1e6
let ion_pfet_w1_l050_ua = abs(i(vd_s1_050_on)) * 1e6
let ion_nfet_w1_l015_ua = abs(i(vd_f1_015_on)) * 1e6
echo "ion_pfet_w042_l015_ua = $&ion_pfet_w042_l015_ua"
echo "ion_pfet_w042_l025_ua = $&ion_pfet_w042_l025_ua"
echo "ion_pfet_w042_l035_ua = $&ion_pfet_w042_l035_ua"
echo "ion_pfet_w042_l050_ua = $&ion_pfet_w042_l050_ua"
echo "ion_nfet_w042_l015_ua = $&ion_nfet_w042_l015_ua"
echo "ion_nfet_w042_l018_ua = $&ion_nfet_w042_l018_ua"
echo "ion_nfet_w084_l015_ua = $&ion_nfet_w084_l015_ua"
echo "ion_pfet_hvt_w1_l015_ua = $&ion_pfet_hvt_w1_l015_ua"
echo "ion_pfet_hvt_w1_l035_ua = $&ion_pfet_hvt_w1_l035_ua"
echo "ion_pfet_hvt_w1_l050_ua = $&ion_pfet_hvt_w1_l050_ua"
echo "ion_pfet_w1_l015_ua = $&ion_pfet_w1_l015_ua"
echo "ion_pfet_w1_l035_ua = $&ion_pfet_w1_l035_ua"
echo "ion_pfet_w1_l050_ua = $&ion_pfet_w1_l050_ua"
echo "ion_nfet_w1_l015_ua = $&ion_nfet_w1_l015_ua"
.endc

.end
