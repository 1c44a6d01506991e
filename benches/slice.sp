rutsa slice: resolve and detector delay of the slice on a read of a 0 and, in a copy, of a 1
.param vhl_sel=0
.include $ROOT/spice/column.spice
.include $ROOT/build/netlist/bitcell.spice
.include $ROOT/build/netlist/precharge.spice
.include $ROOT/build/netlist/row_driver.spice
.include $ROOT/build/netlist/dummy_row.spice
.include $ROOT/build/netlist/write_driver.spice
.include $ROOT/build/netlist/dout_latch.spice

vsupply vdd 0 {vdd}
vsense vdd_sense 0 {vdd}
vground vss 0 0
vvhl vhl 0 {vdd*vhl_sel}

* precharge ends at 2 ns, the wordline and se rise together 0.2 ns later
vpre src_pre_b 0 pwl(0 0 2n 0 2.1n {vdd})
vwlen src_wlen 0 pwl(0 0 2.2n 0 2.3n {vdd})
vse src_se 0 pwl(0 0 2.2n 0 2.3n {vdd})
xbpre src_pre_b vss vss vdd vdd pre_b sky130_fd_sc_hd__buf_4
xbwlen src_wlen vss vss vdd vdd wlen sky130_fd_sc_hd__buf_2
xbse src_se vss vss vdd vdd se sky130_fd_sc_hd__buf_2
xbcsel vdd vss vss vdd vdd csel0 sky130_fd_sc_hd__buf_2

* row 15 with the whole row's load, its cells reading a 0 on bl
xrow15 vdd vss vss vss wlen wl15 row_driver
xrowload vdd vss wl15 dummy_row
xcolumn0 vdd vss pre_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 bl0 blb0 column
xcolumn1 vdd vss pre_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 bl1 blb1 column
xcolumn2 vdd vss pre_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 bl2 blb2 column
xcolumn3 vdd vss pre_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 bl3 blb3 column
.ic v(xcolumn0.xcell15.q)=0 v(xcolumn0.xcell15.qb)={vdd} v(xcolumn1.xcell15.q)=0 v(xcolumn1.xcell15.qb)={vdd}
.ic v(xcolumn2.xcell15.q)=0 v(xcolumn2.xcell15.qb)={vdd} v(xcolumn3.xcell15.q)=0 v(xcolumn3.xcell15.qb)={vdd}

* the slice between its data-line precharge and its output latch
xslice vdd vdd_sense vss csel0 vss vss vss bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 dl dlb se vhl pd arm
+ sa_out sa_outb mirror mirrorb slice
xwd vdd vss pre_b vss vss dl dlb write_driver
xdout vdd vss arm sa_out sa_outb mirror mirrorb dout dout_latch
cload dout vss 20f

* a copy of the fixture, with its own drivers, whose cells hold a 1, so that the other half
* of the amplifier resolves
xbpre_one src_pre_b vss vss vdd vdd pre_b_one sky130_fd_sc_hd__buf_4
xbwlen_one src_wlen vss vss vdd vdd wlen_one sky130_fd_sc_hd__buf_2
xbse_one src_se vss vss vdd vdd se_one sky130_fd_sc_hd__buf_2
xbcsel_one vdd vss vss vdd vdd csel0_one sky130_fd_sc_hd__buf_2

* row 15 of the copy, its cells reading a 1
xrow15_one vdd vss vss vss wlen_one wl15_one row_driver
xrowload_one vdd vss wl15_one dummy_row
xcolumn0_one vdd vss pre_b_one vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15_one bl0_one blb0_one column
xcolumn1_one vdd vss pre_b_one vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15_one bl1_one blb1_one column
xcolumn2_one vdd vss pre_b_one vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15_one bl2_one blb2_one column
xcolumn3_one vdd vss pre_b_one vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15_one bl3_one blb3_one column
.ic v(xcolumn0_one.xcell15.q)={vdd} v(xcolumn0_one.xcell15.qb)=0 v(xcolumn1_one.xcell15.q)={vdd} v(xcolumn1_one.xcell15.qb)=0
.ic v(xcolumn2_one.xcell15.q)={vdd} v(xcolumn2_one.xcell15.qb)=0 v(xcolumn3_one.xcell15.q)={vdd} v(xcolumn3_one.xcell15.qb)=0

xslice_one vdd vdd_sense vss csel0_one vss vss vss bl0_one blb0_one bl1_one blb1_one bl2_one blb2_one bl3_one blb3_one dl_one dlb_one se_one vhl pd_one arm_one
+ sa_out_one sa_outb_one mirror_one mirrorb_one slice
xwd_one vdd vss pre_b_one vss vss dl_one dlb_one write_driver
xdout_one vdd vss arm_one sa_out_one sa_outb_one mirror_one mirrorb_one dout_one dout_latch
cload_one dout_one vss 20f

.save v(vdd) v(dl) v(dlb) v(sa_out) v(sa_outb) v(pd) v(se) v(wl15) v(dl_one) v(dlb_one) v(sa_outb_one)
.tran 10p 20n 0 20p

.control
set num_threads=1
run
rusage time trantime tranpoints traniter

meas tran supply avg v(vdd) from=0 to=2n
let vhalf = supply / 2
let split = v(dlb) - v(dl)
meas tran t_split when split=0.1 rise=1
meas tran t_out when v(sa_out)=$&vhalf fall=1
meas tran t_pd when v(pd)=$&vhalf fall=1
let split_one = v(dl_one) - v(dlb_one)
meas tran t_split_one when split_one=0.1 rise=1
meas tran t_out_one when v(sa_outb_one)=$&vhalf fall=1
let resolve_ns = (t_out - t_split) * 1e9
let resolve_one_ns = (t_out_one - t_split_one) * 1e9
let resolve_skew_ps = abs(resolve_ns - resolve_one_ns) * 1000
let detector_ns = (t_pd - t_out) * 1e9
echo "resolve_ns = $&resolve_ns"
echo "resolve_one_ns = $&resolve_one_ns"
echo "resolve_skew_ps = $&resolve_skew_ps"
echo "detector_ns = $&detector_ns"
.endc
.end
