* critical column fixture: bit 3's four columns of row 15 with the slice, write driver,
* output latch, control and decoders, as placed in the macro
.include $ROOT/spice/column.spice
.include $ROOT/spice/slice.spice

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
xcol vdd vss a0 a1 wlen csel0 csel1 csel2 csel3 col_decoder

* row 15 carries the whole row's load, the four columns here and a dummy row for the rest
xrowload vdd vss wl15 dummy_row
xdummy vdd vss vss vss wlen dwl row_driver
xdummyload vdd vss dwl dummy_row

* columns 12 to 15, rows 0 to 14 off
xcolumn12 vdd vss pre_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 bl0 blb0 column
xcolumn13 vdd vss pre_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 bl1 blb1 column
xcolumn14 vdd vss pre_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 bl2 blb2 column
xcolumn15 vdd vss pre_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15 bl3 blb3 column

xslice vdd vdd_sense vss csel0 csel1 csel2 csel3 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 dl dlb se vhl pd3 arm sa_out sa_outb mirror mirrorb slice
xwd vdd vss pre_b wdrv d3 dl dlb write_driver
xdout vdd vss arm sa_out sa_outb mirror mirrorb dout3 dout_latch
cload dout3 vss 20f

* what the other twelve columns and three slices hang on the shared nets, and the wires.
* The drawn slice takes 35.7 fF on se, 4.9 fF on each csel and 7.1 fF on vhl (charge of a
* full swing into the extracted slice at tt), and the macro adds 10 fF of wire to each
cpre_rest pre_b vss 40f
cse_rest se vss 117f
cwdrv_rest wdrv vss 15f
ccsel0_rest csel0 vss 25f
ccsel1_rest csel1 vss 25f
ccsel2_rest csel2 vss 25f
ccsel3_rest csel3 vss 25f
cvhl_rest vhl vss 31f
clat_rest lat_en vss 20f
clatb_rest lat_enb vss 20f

.save v(clk) v(dout3) v(pd3) v(se) v(wl15) v(wdrv) v(lat_en) v(wlen) v(sa_out) v(sa_outb) v(dl) v(dlb) i(vsense)
