rutsa model slice: resolve, detector and output delays of the drawn slice, enabled as in the macro
.param vhl_sel=0 value=0
.csparam value={value}
.include $ROOT/spice/column.spice
.include $ROOT/build/netlist/bitcell.spice
.include $ROOT/build/netlist/precharge.spice
.include $ROOT/build/netlist/row_driver.spice
.include $ROOT/build/netlist/dummy_row.spice
.include $ROOT/build/netlist/write_driver.spice
.include $ROOT/build/netlist/dout_latch.spice
.include $ROOT/build/netlist/control.spice
.include $ROOT/build/netlist/col_decoder.spice

vsupply vdd 0 {vdd}
vsense vdd_sense 0 {vdd}
vground vss 0 0
vvhl vhl 0 {vdd*vhl_sel}

* one read of word 63 from the clk pin. se comes from the control after the wordline, with
* the slow edge of its four slices, and the amplifier waits for it as in the macro
vclk src_clk 0 pwl(0 0 2n 0 2.1n {vdd})
xbclk src_clk vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xbcs vss vss vss vdd vdd cs_b sky130_fd_sc_hd__buf_2
xbwe vdd vss vss vdd vdd we_b sky130_fd_sc_hd__buf_2
xba0 vss vss vss vdd vdd a0 sky130_fd_sc_hd__buf_2
xba1 vss vss vss vdd vdd a1 sky130_fd_sc_hd__buf_2
xctl vdd vss vdd vdd vdd vdd vdd vdd clk cs_b we_b dwl pre_b vss vss vss pd pre_b lat_en lat_enb wlen se wdrv control
xcol vdd vss a0 a1 wlen csel0 csel1 csel2 csel3 col_decoder
xdummy vdd vss vss vss wlen dwl row_driver
xdummyload vdd vss dwl dummy_row

* row 15 with the whole row's load; column 0 reads the value, the others its complement
xrow15 vdd vss vss vss wlen wl15 row_driver
xrowload vdd vss wl15 dummy_row
xcolumn0 vdd vss pre_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 bl0 blb0 column
xcolumn1 vdd vss pre_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 bl1 blb1 column
xcolumn2 vdd vss pre_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 bl2 blb2 column
xcolumn3 vdd vss pre_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 bl3 blb3 column
.ic v(xcolumn0.xcell15.q)={vdd*value} v(xcolumn0.xcell15.qb)={vdd*(1-value)}
.ic v(xcolumn1.xcell15.q)={vdd*(1-value)} v(xcolumn1.xcell15.qb)={vdd*value}
.ic v(xcolumn2.xcell15.q)={vdd*(1-value)} v(xcolumn2.xcell15.qb)={vdd*value}
.ic v(xcolumn3.xcell15.q)={vdd*(1-value)} v(xcolumn3.xcell15.qb)={vdd*value}

* the slice between its data-line precharge and its output latch, which starts at the
* complement so that dout moves
xslice vdd vdd_sense vss csel0 csel1 csel2 csel3 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 dl dlb se vhl pd arm
+ sa_out sa_outb mirror mirrorb slice
xwd vdd vss pre_b wdrv vss dl dlb write_driver
xdout vdd vss arm sa_out sa_outb mirror mirrorb dout dout_latch
cload dout vss 20f
.ic v(xdout.q)={vdd*(1-value)} v(xdout.q_b)={vdd*value}

* the other three slices load se, the column selects and vhl_sel as in the macro; their
* lines stay at vdd, so they never fire
xslice1 vdd vdd_sense vss csel0 csel1 csel2 csel3 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd se vhl pd1 arm1
+ sa_out1 sa_outb1 mirror1 mirrorb1 slice
xslice2 vdd vdd_sense vss csel0 csel1 csel2 csel3 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd se vhl pd2 arm2
+ sa_out2 sa_outb2 mirror2 mirrorb2 slice
xslice3 vdd vdd_sense vss csel0 csel1 csel2 csel3 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd se vhl pd3 arm3
+ sa_out3 sa_outb3 mirror3 mirrorb3 slice

* the macro's wire estimates, and the other twelve columns and three write drivers on pre_b
cse se vss 10f
cwlen wlen vss 5f
ccs0 csel0 vss 10f
ccs1 csel1 vss 10f
ccs2 csel2 vss 10f
ccs3 csel3 vss 10f
cvhl vhl vss 10f
cpre_rest pre_b vss 40f

.save v(vdd) v(clk) v(wl15) v(se) v(dl) v(dlb) v(sa_out) v(sa_outb) v(pd) v(dout)
.tran 100p 13n 0 70p

.control
set num_threads=1
run
rusage time trantime tranpoints traniter

meas tran supply avg v(vdd) from=0 to=2n
let vhalf = supply / 2
let split = (v(dlb) - v(dl)) * (1 - 2 * value)
let falling = v(sa_out) * (1 - value) + v(sa_outb) * value
let vvalid = supply * (0.1 + 0.8 * value)
meas tran t_clock when v(clk)=$&vhalf rise=1
meas tran t_wordline when v(wl15)=$&vhalf rise=1
meas tran t_se when v(se)=$&vhalf rise=1
meas tran t_split when split=0.1 rise=1
meas tran t_out when falling=$&vhalf fall=1
meas tran t_dout when v(dout)=$&vhalf cross=1
meas tran t_valid when v(dout)=$&vvalid cross=1
meas tran t_pd when v(pd)=$&vhalf fall=1
let resolve_ns = (t_out - t_split) * 1e9
let detector_ns = (t_pd - t_out) * 1e9
let out_ns = (t_dout - t_out) * 1e9
let valid_ns = (t_valid - t_dout) * 1e9
let wordline_ns = (t_wordline - t_clock) * 1e9
let se_ns = (t_se - t_clock) * 1e9
let split_ns = (t_split - t_clock) * 1e9
echo "resolve_ns = $&resolve_ns"
echo "detector_ns = $&detector_ns"
echo "out_ns = $&out_ns"
echo "valid_ns = $&valid_ns"
echo "wordline_ns = $&wordline_ns"
echo "se_ns = $&se_ns"
echo "split_ns = $&split_ns"
.endc
.end
