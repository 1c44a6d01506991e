* rutsa macro top level
* supplies are split in rutsa_core so that a testbench can book each share of the read energy

* wire capacitors scale with wire_scale, which the wire corners of make crossings set
.param wire_scale=1

.subckt rutsa vdd vss clk csb web addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 vhl_sel dout0 dout1 dout2 dout3
xcore vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss
+ clk csb web addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 vhl_sel dout0 dout1 dout2 dout3 rutsa_core
.ends

.subckt rutsa_core vdd_array vdd_latch vdd_ctl vdd_clock vdd_enable vdd_pre vdd_wlen vdd_se vdd_wdrv
+ vdd_predecode vdd_wordline vdd_colsel vdd_colpre vdd_slice0 vdd_slice1 vdd_slice2 vdd_slice3 vdd_wd vdd_dout vss
+ clk csb web addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 vhl_sel dout0 dout1 dout2 dout3

* input latches, open while precharging
xlcs vdd_latch vss lat_en lat_enb csb cs_b input_latch
xlwe vdd_latch vss lat_en lat_enb web we_b input_latch
xla0 vdd_latch vss lat_en lat_enb addr0 a0 input_latch
xla1 vdd_latch vss lat_en lat_enb addr1 a1 input_latch
xla2 vdd_latch vss lat_en lat_enb addr2 a2 input_latch
xla3 vdd_latch vss lat_en lat_enb addr3 a3 input_latch
xla4 vdd_latch vss lat_en lat_enb addr4 a4 input_latch
xla5 vdd_latch vss lat_en lat_enb addr5 a5 input_latch
xld0 vdd_latch vss lat_en lat_enb din0 d0 input_latch
xld1 vdd_latch vss lat_en lat_enb din1 d1 input_latch
xld2 vdd_latch vss lat_en lat_enb din2 d2 input_latch
xld3 vdd_latch vss lat_en lat_enb din3 d3 input_latch
xlvs vdd_latch vss lat_en lat_enb vhl_sel vhl input_latch

* control
* pre_b_far is the same net as pre_b here, because the wire is booked as capacitance only
xctl vdd_ctl vss vdd_clock vdd_enable vdd_pre vdd_wlen vdd_se vdd_wdrv clk cs_b we_b dwl pre_b pd0 pd1 pd2 pd3 pre_b lat_en lat_enb wlen se wdrv control

* decoders; the local wordline of row r at column position c is wl{r}_{c}
xrow vdd_predecode vdd_wordline vss a2 a3 a4 a5 csel0_b csel1_b csel2_b csel3_b dsel_b
+ wl0_0 wl0_1 wl0_2 wl0_3 wl1_0 wl1_1 wl1_2 wl1_3
+ wl2_0 wl2_1 wl2_2 wl2_3 wl3_0 wl3_1 wl3_2 wl3_3
+ wl4_0 wl4_1 wl4_2 wl4_3 wl5_0 wl5_1 wl5_2 wl5_3
+ wl6_0 wl6_1 wl6_2 wl6_3 wl7_0 wl7_1 wl7_2 wl7_3
+ wl8_0 wl8_1 wl8_2 wl8_3 wl9_0 wl9_1 wl9_2 wl9_3
+ wl10_0 wl10_1 wl10_2 wl10_3 wl11_0 wl11_1 wl11_2 wl11_3
+ wl12_0 wl12_1 wl12_2 wl12_3 wl13_0 wl13_1 wl13_2 wl13_3
+ wl14_0 wl14_1 wl14_2 wl14_3 wl15_0 wl15_1 wl15_2 wl15_3
+ dwl row_decoder
xcol vdd_colsel vdd_colpre vss a0 a1 wlen pre_b csel0_b csel1_b csel2_b csel3_b dsel_b
+ csel0 csel1 csel2 csel3 pre0_b pre1_b pre2_b pre3_b col_decoder

* cell array with bitline precharge by column position
xarray vdd_array vss pre0_b pre1_b pre2_b pre3_b
+ wl0_0 wl0_1 wl0_2 wl0_3 wl1_0 wl1_1 wl1_2 wl1_3
+ wl2_0 wl2_1 wl2_2 wl2_3 wl3_0 wl3_1 wl3_2 wl3_3
+ wl4_0 wl4_1 wl4_2 wl4_3 wl5_0 wl5_1 wl5_2 wl5_3
+ wl6_0 wl6_1 wl6_2 wl6_3 wl7_0 wl7_1 wl7_2 wl7_3
+ wl8_0 wl8_1 wl8_2 wl8_3 wl9_0 wl9_1 wl9_2 wl9_3
+ wl10_0 wl10_1 wl10_2 wl10_3 wl11_0 wl11_1 wl11_2 wl11_3
+ wl12_0 wl12_1 wl12_2 wl12_3 wl13_0 wl13_1 wl13_2 wl13_3
+ wl14_0 wl14_1 wl14_2 wl14_3 wl15_0 wl15_1 wl15_2 wl15_3
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 array

* sense slices, one per bit
xslice0 vdd_slice0 vdd_slice0 vss csel0 csel1 csel2 csel3 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 dl0 dlb0 se vhl pd0 arm0 sa_out0 sa_outb0 mirror0 mirrorb0 slice
xslice1 vdd_slice1 vdd_slice1 vss csel0 csel1 csel2 csel3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 dl1 dlb1 se vhl pd1 arm1 sa_out1 sa_outb1 mirror1 mirrorb1 slice
xslice2 vdd_slice2 vdd_slice2 vss csel0 csel1 csel2 csel3 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 dl2 dlb2 se vhl pd2 arm2 sa_out2 sa_outb2 mirror2 mirrorb2 slice
xslice3 vdd_slice3 vdd_slice3 vss csel0 csel1 csel2 csel3 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 dl3 dlb3 se vhl pd3 arm3 sa_out3 sa_outb3 mirror3 mirrorb3 slice

* write drivers
xwd0 vdd_wd vss pre_b wdrv d0 dl0 dlb0 write_driver
xwd1 vdd_wd vss pre_b wdrv d1 dl1 dlb1 write_driver
xwd2 vdd_wd vss pre_b wdrv d2 dl2 dlb2 write_driver
xwd3 vdd_wd vss pre_b wdrv d3 dl3 dlb3 write_driver

* output latches
xdo0 vdd_dout vss arm0 sa_out0 sa_outb0 mirror0 mirrorb0 dout0 dout_latch
xdo1 vdd_dout vss arm1 sa_out1 sa_outb1 mirror1 mirrorb1 dout1 dout_latch
xdo2 vdd_dout vss arm2 sa_out2 sa_outb2 mirror2 mirrorb2 dout2 dout_latch
xdo3 vdd_dout vss arm3 sa_out3 sa_outb3 mirror3 mirrorb3 dout3 dout_latch

* wire estimates across the macro, about 0.1 fF/um
cpre pre_b vss {10f*wire_scale}
cse se vss {10f*wire_scale}
cwdrv wdrv vss {10f*wire_scale}
cwlen wlen vss {5f*wire_scale}
clat lat_en vss {12f*wire_scale}
clatb lat_enb vss {12f*wire_scale}
ccs0 csel0 vss {10f*wire_scale}
ccs1 csel1 vss {10f*wire_scale}
ccs2 csel2 vss {10f*wire_scale}
ccs3 csel3 vss {10f*wire_scale}
cpd0 pd0 vss {3f*wire_scale}
cpd1 pd1 vss {3f*wire_scale}
cpd2 pd2 vss {3f*wire_scale}
cpd3 pd3 vss {3f*wire_scale}
cvhl vhl vss {10f*wire_scale}
.ends
