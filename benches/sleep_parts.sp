bigkeep16 sleep current by part
.include ../build/variants/bigkeep16_rails.sp
.include harness.sp
.include ../build/stimulus/sleep_parts.sp
.include ../build/variants/cells_checkerboard_high.sp

* solve with the sparse solver and a small gmin
* With KLU, this deck at ff_hot was still in the sleep after more than two
* CPU-minutes, where the product top ran the same sleep in 1.3 s of transient
* and the sparse solver runs this deck's in 2.3 s. The sleep bench sets gmin
* as here.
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
