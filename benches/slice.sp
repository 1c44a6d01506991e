rutsa slice: resolve and detector delay of the schematic slice on one read of column 0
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

.save v(vdd) v(dl) v(dlb) v(sa_out) v(sa_outb) v(pd) v(se) v(wl15)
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
let resolve_ns = (t_out - t_split) * 1e9
let detector_ns = (t_pd - t_out) * 1e9
echo "resolve_ns = $&resolve_ns"
echo "detector_ns = $&detector_ns"
.endc
.end
