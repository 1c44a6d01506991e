rutsa model slice: resolve, detector and output delays of the drawn slice, enabled as in the macro
.param vhl_sel=0 value=0
.csparam value={value}
.include $ROOT/spice/column.spice
.include $ROOT/build/netlist/bitcell.spice
.include $ROOT/build/netlist/precharge.spice
.include $ROOT/build/netlist/row_select.spice
.include $ROOT/build/netlist/wordline_driver.spice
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
xba0 vdd vss vss vdd vdd a0 sky130_fd_sc_hd__buf_2
xba1 vdd vss vss vdd vdd a1 sky130_fd_sc_hd__buf_2
xctl vdd vss vdd vdd vdd vdd vdd vdd clk cs_b we_b dwl pre_b vss vss vss pd pre_b lat_en lat_enb wlen se wdrv control
xcol vdd vdd vss a0 a1 wlen pre_b csel0_b csel1_b csel2_b csel3_b dsel_b
+ csel0 csel1 csel2 csel3 pre0_b pre1_b pre2_b pre3_b col_decoder

* dummy wordline, as in the row decoder, on a select line of a little over half a real one's load
xdummy vdd vss vss dsel_b dwl wordline_driver
xdummyload vdd vss dwl dummy_row
cdsel_b dsel_b vss {6f*wire_scale}

* row 15 with each local wordline's whole load and the deselected drivers of rows 0 to 14 on
* each select line; column 3 reads the value, the others hold its complement with their
* wordlines off
xselect15 vdd vss vss vss row15_b row_select
crow15_b row15_b vss {2f*wire_scale}
xwordline15_0 vdd vss row15_b csel0_b wl15_0 wordline_driver
xrowload0 vdd vss wl15_0 dummy_row
xwordline15_1 vdd vss row15_b csel1_b wl15_1 wordline_driver
xrowload1 vdd vss wl15_1 dummy_row
xwordline15_2 vdd vss row15_b csel2_b wl15_2 wordline_driver
xrowload2 vdd vss wl15_2 dummy_row
xwordline15_3 vdd vss row15_b csel3_b wl15_3 wordline_driver
xrowload3 vdd vss wl15_3 dummy_row
xline0_0 vdd vss vdd csel0_b idle0_0 wordline_driver
xline0_1 vdd vss vdd csel0_b idle0_1 wordline_driver
xline0_2 vdd vss vdd csel0_b idle0_2 wordline_driver
xline0_3 vdd vss vdd csel0_b idle0_3 wordline_driver
xline0_4 vdd vss vdd csel0_b idle0_4 wordline_driver
xline0_5 vdd vss vdd csel0_b idle0_5 wordline_driver
xline0_6 vdd vss vdd csel0_b idle0_6 wordline_driver
xline0_7 vdd vss vdd csel0_b idle0_7 wordline_driver
xline0_8 vdd vss vdd csel0_b idle0_8 wordline_driver
xline0_9 vdd vss vdd csel0_b idle0_9 wordline_driver
xline0_10 vdd vss vdd csel0_b idle0_10 wordline_driver
xline0_11 vdd vss vdd csel0_b idle0_11 wordline_driver
xline0_12 vdd vss vdd csel0_b idle0_12 wordline_driver
xline0_13 vdd vss vdd csel0_b idle0_13 wordline_driver
xline0_14 vdd vss vdd csel0_b idle0_14 wordline_driver
xline1_0 vdd vss vdd csel1_b idle1_0 wordline_driver
xline1_1 vdd vss vdd csel1_b idle1_1 wordline_driver
xline1_2 vdd vss vdd csel1_b idle1_2 wordline_driver
xline1_3 vdd vss vdd csel1_b idle1_3 wordline_driver
xline1_4 vdd vss vdd csel1_b idle1_4 wordline_driver
xline1_5 vdd vss vdd csel1_b idle1_5 wordline_driver
xline1_6 vdd vss vdd csel1_b idle1_6 wordline_driver
xline1_7 vdd vss vdd csel1_b idle1_7 wordline_driver
xline1_8 vdd vss vdd csel1_b idle1_8 wordline_driver
xline1_9 vdd vss vdd csel1_b idle1_9 wordline_driver
xline1_10 vdd vss vdd csel1_b idle1_10 wordline_driver
xline1_11 vdd vss vdd csel1_b idle1_11 wordline_driver
xline1_12 vdd vss vdd csel1_b idle1_12 wordline_driver
xline1_13 vdd vss vdd csel1_b idle1_13 wordline_driver
xline1_14 vdd vss vdd csel1_b idle1_14 wordline_driver
xline2_0 vdd vss vdd csel2_b idle2_0 wordline_driver
xline2_1 vdd vss vdd csel2_b idle2_1 wordline_driver
xline2_2 vdd vss vdd csel2_b idle2_2 wordline_driver
xline2_3 vdd vss vdd csel2_b idle2_3 wordline_driver
xline2_4 vdd vss vdd csel2_b idle2_4 wordline_driver
xline2_5 vdd vss vdd csel2_b idle2_5 wordline_driver
xline2_6 vdd vss vdd csel2_b idle2_6 wordline_driver
xline2_7 vdd vss vdd csel2_b idle2_7 wordline_driver
xline2_8 vdd vss vdd csel2_b idle2_8 wordline_driver
xline2_9 vdd vss vdd csel2_b idle2_9 wordline_driver
xline2_10 vdd vss vdd csel2_b idle2_10 wordline_driver
xline2_11 vdd vss vdd csel2_b idle2_11 wordline_driver
xline2_12 vdd vss vdd csel2_b idle2_12 wordline_driver
xline2_13 vdd vss vdd csel2_b idle2_13 wordline_driver
xline2_14 vdd vss vdd csel2_b idle2_14 wordline_driver
xline3_0 vdd vss vdd csel3_b idle3_0 wordline_driver
xline3_1 vdd vss vdd csel3_b idle3_1 wordline_driver
xline3_2 vdd vss vdd csel3_b idle3_2 wordline_driver
xline3_3 vdd vss vdd csel3_b idle3_3 wordline_driver
xline3_4 vdd vss vdd csel3_b idle3_4 wordline_driver
xline3_5 vdd vss vdd csel3_b idle3_5 wordline_driver
xline3_6 vdd vss vdd csel3_b idle3_6 wordline_driver
xline3_7 vdd vss vdd csel3_b idle3_7 wordline_driver
xline3_8 vdd vss vdd csel3_b idle3_8 wordline_driver
xline3_9 vdd vss vdd csel3_b idle3_9 wordline_driver
xline3_10 vdd vss vdd csel3_b idle3_10 wordline_driver
xline3_11 vdd vss vdd csel3_b idle3_11 wordline_driver
xline3_12 vdd vss vdd csel3_b idle3_12 wordline_driver
xline3_13 vdd vss vdd csel3_b idle3_13 wordline_driver
xline3_14 vdd vss vdd csel3_b idle3_14 wordline_driver
ccsel0_b csel0_b vss {10f*wire_scale}
ccsel1_b csel1_b vss {10f*wire_scale}
ccsel2_b csel2_b vss {10f*wire_scale}
ccsel3_b csel3_b vss {10f*wire_scale}
xcolumn0 vdd vss pre0_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15_0 bl0 blb0 column
xcolumn1 vdd vss pre1_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15_1 bl1 blb1 column
xcolumn2 vdd vss pre2_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15_2 bl2 blb2 column
xcolumn3 vdd vss pre3_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15_3 bl3 blb3 column
.ic v(xcolumn0.xcell15.q)={vdd*(1-value)} v(xcolumn0.xcell15.qb)={vdd*value}
.ic v(xcolumn1.xcell15.q)={vdd*(1-value)} v(xcolumn1.xcell15.qb)={vdd*value}
.ic v(xcolumn2.xcell15.q)={vdd*(1-value)} v(xcolumn2.xcell15.qb)={vdd*value}
.ic v(xcolumn3.xcell15.q)={vdd*value} v(xcolumn3.xcell15.qb)={vdd*(1-value)}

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

* the macro's wire estimates, the other twelve columns on the precharge selects and three
* write drivers on pre_b
cse se vss {10f*wire_scale}
cwlen wlen vss {5f*wire_scale}
ccs0 csel0 vss {10f*wire_scale}
ccs1 csel1 vss {10f*wire_scale}
ccs2 csel2 vss {10f*wire_scale}
ccs3 csel3 vss {10f*wire_scale}
cvhl vhl vss {10f*wire_scale}
cpre_rest pre_b vss {14f*wire_scale}
cpre0_rest pre0_b vss {14f*wire_scale}
cpre1_rest pre1_b vss {14f*wire_scale}
cpre2_rest pre2_b vss {14f*wire_scale}
cpre3_rest pre3_b vss {14f*wire_scale}

.save v(vdd) v(clk) v(wl15_3) v(se) v(dl) v(dlb) v(sa_out) v(sa_outb) v(pd) v(dout)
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
meas tran t_wordline when v(wl15_3)=$&vhalf rise=1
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
