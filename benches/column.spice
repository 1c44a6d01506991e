* critical column fixture: bit 3's four columns of row 15 with the slice, write driver,
* output latch, control, column decoder and row 15's local wordline drivers, as placed in the macro
.include $ROOT/spice/column.spice
.include $ROOT/spice/slice.spice

* a deselected local wordline driver as its select line sees it: M1, M2 and M4 of the
* wordline driver at its sizes, with row_b at vdd and the nor output held at vss, where
* the driver's row_b nfet holds it
.subckt deselected_driver vdd vss csel_b
XM1 nor_p vdd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM2 vss csel_b nor_p vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM4 vss csel_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends deselected_driver

vground vss 0 0
vsense vdd_sense 0 {vdd}

* input latches of the pins this column uses
xlcs vdd vss lat_en lat_enb csb cs_b input_latch
xlwe vdd vss lat_en lat_enb web we_b input_latch
xla0 vdd vss lat_en lat_enb addr0 a0 input_latch
xla1 vdd vss lat_en lat_enb addr1 a1 input_latch
xld3 vdd vss lat_en lat_enb din3 d3 input_latch
xlvs vdd vss lat_en lat_enb vhl_sel vhl input_latch

* control, with the other three bits' pd tied low
xctl vdd vss vdd vdd vdd vdd vdd vdd clk cs_b we_b dwl pre_b vss vss vss pd3 pre_b lat_en lat_enb wlen se wdrv control
xcol vdd vdd vss a0 a1 wlen pre_b csel0_b csel1_b csel2_b csel3_b dsel_b
+ csel0 csel1 csel2 csel3 pre0_b pre1_b pre2_b pre3_b col_decoder

* row 15, selected while the deck holds row15_low_b low, with a local wordline driver for
* each position. Each local wordline carries its column here and one local wordline's load
* for the other three bits, two access gates more than they have
xselect15 vdd vss row15_low_b vss row15_b row_select
crow15_b row15_b vss {2f*wire_scale}
xwordline15_0 vdd vss row15_b csel0_b wl15_0 wordline_driver
xwordline15_1 vdd vss row15_b csel1_b wl15_1 wordline_driver
xwordline15_2 vdd vss row15_b csel2_b wl15_2 wordline_driver
xwordline15_3 vdd vss row15_b csel3_b wl15_3 wordline_driver
xrowload0 vdd vss wl15_0 dummy_row
xrowload1 vdd vss wl15_1 dummy_row
xrowload2 vdd vss wl15_2 dummy_row
xrowload3 vdd vss wl15_3 dummy_row

* the drivers of rows 0 to 14 on each select line, deselected, and the line's wire. A
* deselected driver's row_b is high, so its nor output and both inverters stay still and the
* line sees only the nor's two csel_b gates: each is drawn as those devices alone
xline0_0 vdd vss csel0_b deselected_driver
xline0_1 vdd vss csel0_b deselected_driver
xline0_2 vdd vss csel0_b deselected_driver
xline0_3 vdd vss csel0_b deselected_driver
xline0_4 vdd vss csel0_b deselected_driver
xline0_5 vdd vss csel0_b deselected_driver
xline0_6 vdd vss csel0_b deselected_driver
xline0_7 vdd vss csel0_b deselected_driver
xline0_8 vdd vss csel0_b deselected_driver
xline0_9 vdd vss csel0_b deselected_driver
xline0_10 vdd vss csel0_b deselected_driver
xline0_11 vdd vss csel0_b deselected_driver
xline0_12 vdd vss csel0_b deselected_driver
xline0_13 vdd vss csel0_b deselected_driver
xline0_14 vdd vss csel0_b deselected_driver
xline1_0 vdd vss csel1_b deselected_driver
xline1_1 vdd vss csel1_b deselected_driver
xline1_2 vdd vss csel1_b deselected_driver
xline1_3 vdd vss csel1_b deselected_driver
xline1_4 vdd vss csel1_b deselected_driver
xline1_5 vdd vss csel1_b deselected_driver
xline1_6 vdd vss csel1_b deselected_driver
xline1_7 vdd vss csel1_b deselected_driver
xline1_8 vdd vss csel1_b deselected_driver
xline1_9 vdd vss csel1_b deselected_driver
xline1_10 vdd vss csel1_b deselected_driver
xline1_11 vdd vss csel1_b deselected_driver
xline1_12 vdd vss csel1_b deselected_driver
xline1_13 vdd vss csel1_b deselected_driver
xline1_14 vdd vss csel1_b deselected_driver
xline2_0 vdd vss csel2_b deselected_driver
xline2_1 vdd vss csel2_b deselected_driver
xline2_2 vdd vss csel2_b deselected_driver
xline2_3 vdd vss csel2_b deselected_driver
xline2_4 vdd vss csel2_b deselected_driver
xline2_5 vdd vss csel2_b deselected_driver
xline2_6 vdd vss csel2_b deselected_driver
xline2_7 vdd vss csel2_b deselected_driver
xline2_8 vdd vss csel2_b deselected_driver
xline2_9 vdd vss csel2_b deselected_driver
xline2_10 vdd vss csel2_b deselected_driver
xline2_11 vdd vss csel2_b deselected_driver
xline2_12 vdd vss csel2_b deselected_driver
xline2_13 vdd vss csel2_b deselected_driver
xline2_14 vdd vss csel2_b deselected_driver
xline3_0 vdd vss csel3_b deselected_driver
xline3_1 vdd vss csel3_b deselected_driver
xline3_2 vdd vss csel3_b deselected_driver
xline3_3 vdd vss csel3_b deselected_driver
xline3_4 vdd vss csel3_b deselected_driver
xline3_5 vdd vss csel3_b deselected_driver
xline3_6 vdd vss csel3_b deselected_driver
xline3_7 vdd vss csel3_b deselected_driver
xline3_8 vdd vss csel3_b deselected_driver
xline3_9 vdd vss csel3_b deselected_driver
xline3_10 vdd vss csel3_b deselected_driver
xline3_11 vdd vss csel3_b deselected_driver
xline3_12 vdd vss csel3_b deselected_driver
xline3_13 vdd vss csel3_b deselected_driver
xline3_14 vdd vss csel3_b deselected_driver
ccsel0_b csel0_b vss {10f*wire_scale}
ccsel1_b csel1_b vss {10f*wire_scale}
ccsel2_b csel2_b vss {10f*wire_scale}
ccsel3_b csel3_b vss {10f*wire_scale}

* dummy wordline, as in the row decoder, on a select line of a little over half a real one's load
xdummy vdd vss vss dsel_b dwl wordline_driver
xdummyload vdd vss dwl dummy_row
cdsel_b dsel_b vss {6f*wire_scale}

* columns 12 to 15 at positions 0 to 3, rows 0 to 14 off
xcolumn12 vdd vss pre0_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15_0 bl0 blb0 column
xcolumn13 vdd vss pre1_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15_1 bl1 blb1 column
xcolumn14 vdd vss pre2_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15_2 bl2 blb2 column
xcolumn15 vdd vss pre3_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15_3 bl3 blb3 column

xslice vdd vdd_sense vss csel0 csel1 csel2 csel3 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 dl dlb se vhl pd3 arm sa_out sa_outb mirror mirrorb slice
xwd vdd vss pre_b wdrv d3 dl dlb write_driver
xdout vdd vss arm sa_out sa_outb mirror mirrorb dout3 dout_latch
cload dout3 vss 20f

* what the other twelve columns and three slices hang on the shared nets, and the wires.
* Each schematic slice takes about 19 fF on se (its switch gates and the 11 fF wire
* estimate), 4.9 fF on each csel and 3.2 fF on vhl, and the macro adds 10 fF of wire to each.
* Each precharge select carries three more columns and 64 um of wire, pre_b three write
* drivers and its wire
cpre_rest pre_b vss {14f*wire_scale}
cpre0_rest pre0_b vss {14f*wire_scale}
cpre1_rest pre1_b vss {14f*wire_scale}
cpre2_rest pre2_b vss {14f*wire_scale}
cpre3_rest pre3_b vss {14f*wire_scale}
cse_rest se vss {67f*wire_scale}
cwdrv_rest wdrv vss {15f*wire_scale}
ccsel0_rest csel0 vss {25f*wire_scale}
ccsel1_rest csel1 vss {25f*wire_scale}
ccsel2_rest csel2 vss {25f*wire_scale}
ccsel3_rest csel3 vss {25f*wire_scale}
cvhl_rest vhl vss {20f*wire_scale}
clat_rest lat_en vss {20f*wire_scale}
clatb_rest lat_enb vss {20f*wire_scale}

.save v(clk) v(dout3) v(pd3) v(se) v(wl15_0) v(wl15_1) v(wl15_2) v(wl15_3) v(dwl) v(pre0_b) v(pre1_b) v(pre2_b) v(pre3_b) v(wdrv) v(lat_en) v(wlen) v(sa_out) v(sa_outb) v(dl) v(dlb) i(vsense)
