bigkeep16 cell states across sleep without the solver guide
* The wake bench's netlist and stimulus with the solver guide switched off, so the
* solver takes the steps it chooses across every SLEEP edge. Every cell's q node is
* saved, and flip_check compares each cell with its state at the start of the run.
.include ../build/variants/bigkeep16_wake.sp
.include harness.sp
.include ../build/stimulus/wake.sp
.include ../build/variants/cells_wake.sp
.include ../build/variants/cell_saves.sp

* half-supply reference, on the driver supply
rhalf_top vdrv half 100k
rhalf_bottom half 0 100k

* solver settings of the rerun
* 0: the bench's own, over the whole run; 1: a 0.1 ns step limit, and 2: reltol
* 1e-4, both to 1.4 us, past the release and the reads.
.param flip_mode=0
.csparam flip_mode={flip_mode}

.control
set num_threads=1
set filetype=binary

* switch the guide off: its window stays at 0 V for the whole run
alter @vguide_window[pwl] = [ 0 0 1e-9 0 ]
if flip_mode = 0
  run
end
if flip_mode = 1
  tran 20p 1400n 0 0.1n
end
if flip_mode = 2
  option reltol=1e-4
  tran 20p 1400n 0 50n
end
rusage trantime
write flip_rerun.raw
.endc
.end
