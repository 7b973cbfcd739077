* model bench cell current and bitline load

* supplies
vsupply vddp 0 {vdd}
vdrive vdrv 0 {vdd}

* held column
* Both bitlines and wordline 1 are held at VDD. The column keeps its bitlines
* inside, so they are held through sat and sab with ISO low.
vwl_held wl_held 0 {vdd}
xcolumn_held 0 wl_held 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddp wbl_held wblb_held 0 0 sat_held sab_held vddp vddp 0 0 column
xio_held 0 0 vddp vddp sat_held sab_held 0 0 wbl_held wblb_held q_held vddp 0 io
vsat_held sat_held 0 {vdd}
vsab_held sab_held 0 {vdd}

* released column
* The precharge lets the bitlines go, then wordline 1 rises and stays high, so
* the cell discharges BL and, through ISO, sat. A wordline held high under the
* precharge would pull BL to mid-rail through the equalizer.
xcolumn_free 0 wl_free 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n wbl_free wblb_free 0 0 sat_free sab_free vddp vddp 0 0 column
xio_free 0 0 vddp vddp sat_free sab_free 0 0 wbl_free wblb_free q_free vddp 0 io
vrelease release_in 0 pwl(0 0 0.5n 0 0.7n {vdd})
xdrive_pre release_in 0 0 vdrv vdrv pre_n sky130_fd_sc_hd__buf_6
cpre_rest pre_n 0 45f
vselect select_in 0 pwl(0 0 1n 0 1.2n {vdd})
xdrive_wl select_in 0 0 vdrv vdrv wl_free sky130_fd_sc_hd__buf_6

* stored data
* Cell 1 holds 0 on the BL side, and every other cell the opposite value.
.nodeset v(xcolumn_held.xcell1_q)=0 v(xcolumn_held.xcell0_qb)=0 v(xcolumn_held.xcell2_qb)=0 v(xcolumn_held.xcell3_qb)=0
.ic v(xcolumn_free.xcell1_q)=0 v(xcolumn_free.xcell0_qb)=0 v(xcolumn_free.xcell2_qb)=0 v(xcolumn_free.xcell3_qb)=0
.ic v(xio_held.data)=0 v(xio_free.data)=0

.control
set num_threads=1
set filetype=binary
op
write cell_dc.raw i(vsat_held) i(vsab_held) v(xcolumn_held.xcell1_q) v(xcolumn_held.xcell1_qb)
save v(pre_n) v(wl_free) v(sat_free) v(xcolumn_free.bl) v(xcolumn_free.blb) v(xcolumn_free.xcell1_q)
tran 2p 2n
rusage trantime
write cell_slope.raw v(pre_n) v(wl_free) v(sat_free) v(xcolumn_free.bl) v(xcolumn_free.blb) v(xcolumn_free.xcell1_q)
.endc
