bigkeep16 sleep current by part
.include ../build/variants/bigkeep16_rails.sp
.include harness.sp
.include ../build/stimulus/sleep_parts.sp
.include ../build/variants/cells_checkerboard_high.sp

* solve with the sparse solver and a small gmin
* With KLU, the 0 V sources of the rails variant slowed each time point of the
* sleep about thirtyfold at ff_hot (17 ns of sleep in five minutes); the sparse
* solver ran the 2 us sleep in 2.3 s. The sleep bench sets gmin as here.
.option sparse gmin=1e-15

.control
set num_threads=1
save v(xdut.vvss) v(xdut.vddp) i(vsupply)
save i(v.xdut.vrail_power) i(v.xdut.vrail_timing) i(v.xdut.vrail_decoder) i(v.xdut.vrail_array)
save i(v.xdut.xpower.vpart_header) i(v.xdut.xpower.vpart_footer) i(v.xdut.xpower.vpart_clamp) i(v.xdut.xpower.vpart_discharge)
run
rusage trantime
set filetype=binary
write sleep_parts.raw all
.endc
.end
