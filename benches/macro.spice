* whole-macro fixture of the readwrite, checkerboard and startup testbenches
.include $ROOT/spice/column.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/slice.spice
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/rutsa.spice

vground vss 0 0
xdut vdd vss clk csb web addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 vhl_sel
+ dout0 dout1 dout2 dout3 rutsa

* next-stage load on each output
cload0 dout0 vss 20f
cload1 dout1 vss 20f
cload2 dout2 vss 20f
cload3 dout3 vss 20f

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) i(vsupply)
.save v(xdut.xcore.wl0_0) v(xdut.xcore.wl0_1) v(xdut.xcore.wl0_2) v(xdut.xcore.wl0_3)
.save v(xdut.xcore.wl1_0) v(xdut.xcore.wl1_1) v(xdut.xcore.wl1_2) v(xdut.xcore.wl1_3)
.save v(xdut.xcore.wl2_0) v(xdut.xcore.wl2_1) v(xdut.xcore.wl2_2) v(xdut.xcore.wl2_3)
.save v(xdut.xcore.wl3_0) v(xdut.xcore.wl3_1) v(xdut.xcore.wl3_2) v(xdut.xcore.wl3_3)
.save v(xdut.xcore.wl4_0) v(xdut.xcore.wl4_1) v(xdut.xcore.wl4_2) v(xdut.xcore.wl4_3)
.save v(xdut.xcore.wl5_0) v(xdut.xcore.wl5_1) v(xdut.xcore.wl5_2) v(xdut.xcore.wl5_3)
.save v(xdut.xcore.wl6_0) v(xdut.xcore.wl6_1) v(xdut.xcore.wl6_2) v(xdut.xcore.wl6_3)
.save v(xdut.xcore.wl7_0) v(xdut.xcore.wl7_1) v(xdut.xcore.wl7_2) v(xdut.xcore.wl7_3)
.save v(xdut.xcore.wl8_0) v(xdut.xcore.wl8_1) v(xdut.xcore.wl8_2) v(xdut.xcore.wl8_3)
.save v(xdut.xcore.wl9_0) v(xdut.xcore.wl9_1) v(xdut.xcore.wl9_2) v(xdut.xcore.wl9_3)
.save v(xdut.xcore.wl10_0) v(xdut.xcore.wl10_1) v(xdut.xcore.wl10_2) v(xdut.xcore.wl10_3)
.save v(xdut.xcore.wl11_0) v(xdut.xcore.wl11_1) v(xdut.xcore.wl11_2) v(xdut.xcore.wl11_3)
.save v(xdut.xcore.wl12_0) v(xdut.xcore.wl12_1) v(xdut.xcore.wl12_2) v(xdut.xcore.wl12_3)
.save v(xdut.xcore.wl13_0) v(xdut.xcore.wl13_1) v(xdut.xcore.wl13_2) v(xdut.xcore.wl13_3)
.save v(xdut.xcore.wl14_0) v(xdut.xcore.wl14_1) v(xdut.xcore.wl14_2) v(xdut.xcore.wl14_3)
.save v(xdut.xcore.wl15_0) v(xdut.xcore.wl15_1) v(xdut.xcore.wl15_2) v(xdut.xcore.wl15_3)
.save v(xdut.xcore.csel0) v(xdut.xcore.csel1) v(xdut.xcore.csel2) v(xdut.xcore.csel3)
.save v(xdut.xcore.wlen) v(xdut.xcore.dl3) v(xdut.xcore.dlb3)
.save v(xdut.xcore.sa_out3) v(xdut.xcore.sa_outb3) v(xdut.xcore.pd3)
