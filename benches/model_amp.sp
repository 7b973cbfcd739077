* model bench sense amplifier

* supplies
vsupply vddp 0 {vdd}
vdrive vdrv 0 {vdd}

* amplifier fixture
* The column and io of one bit, with the differential forced on sat and sab
* through 200 kohm feeds and ISO and SAE from taps of one kit chain, as in the
* offset bench. BLB sits dv below BL, so sab is the node that falls.
.subckt amp_fixture sat sab sae q vddp vdrv dv=0.1
xcolumn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddp wbl wblb iso sae sat sab vddp vddp 0 0 column
xio 0 0 vddp vddp sat sab sae 0 wbl wblb q vddp 0 io
xload_q q vdrv 0 0 vdrv vdrv q_out sky130_fd_sc_hd__and2_1
cwire_q q 0 20f
vbl_level bl_level 0 {vdd}
vblb_level blb_level 0 {vdd - dv}
rbl_feed bl_level sat 200k
rblb_feed blb_level sab 200k
vstart start_in 0 pwl(0 0 50p 0 250p {vdd})
xdrive_start start_in 0 0 vdrv vdrv start sky130_fd_sc_hd__buf_2
xchain1 start 0 0 vdrv vdrv chain1 sky130_fd_sc_hd__inv_1
xchain2 chain1 0 0 vdrv vdrv chain2 sky130_fd_sc_hd__inv_1
xchain3 chain2 0 0 vdrv vdrv chain3 sky130_fd_sc_hd__inv_1
xdrive_iso chain2 0 0 vdrv vdrv iso sky130_fd_sc_hd__buf_6
xdrive_sae chain3 0 0 vdrv vdrv sae sky130_fd_sc_hd__inv_6
ciso_rest iso 0 39f
csae_rest sae 0 65f
.ends amp_fixture

* reference and small differentials
xwide sat_wide sab_wide sae_wide q_wide vddp vdrv amp_fixture dv=0.1
xnarrow sat_narrow sab_narrow sae_narrow q_narrow vddp vdrv amp_fixture dv=0.025

* stored data
* half the cells hold each value, and the output latches start low
.ic v(xwide.xcolumn.xcell0_q)=0 v(xwide.xcolumn.xcell1_qb)=0 v(xwide.xcolumn.xcell2_q)=0 v(xwide.xcolumn.xcell3_qb)=0
.ic v(xnarrow.xcolumn.xcell0_q)=0 v(xnarrow.xcolumn.xcell1_qb)=0 v(xnarrow.xcolumn.xcell2_q)=0 v(xnarrow.xcolumn.xcell3_qb)=0
.ic v(xwide.xio.data)=0 v(xnarrow.xio.data)=0

.control
set num_threads=1
set filetype=binary
save v(sat_wide) v(sab_wide) v(sae_wide) v(sat_narrow) v(sab_narrow) v(sae_narrow)
tran 2p 2.5n
rusage trantime
write amp.raw v(sat_wide) v(sab_wide) v(sae_wide) v(sat_narrow) v(sab_narrow) v(sae_narrow)
.endc
