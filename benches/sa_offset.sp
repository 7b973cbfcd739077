sa offset probe
vsup vddp 0 {vdd}
xinv a y vss vss vddp vddp sky130_fd_sc_hd__inv_2
vin a 0 pwl(0 0 1n 0 1.1n {vdd})
vss vss 0 0
.control
set num_threads=1
tran 10p 3n
meas tran tinv when v(y)=0.9 fall=1
print vdd
echo "probe = 1"
.endc
.end
