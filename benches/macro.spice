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
.save v(xdut.xcore.wl0) v(xdut.xcore.wl1) v(xdut.xcore.wl2) v(xdut.xcore.wl3)
.save v(xdut.xcore.wl4) v(xdut.xcore.wl5) v(xdut.xcore.wl6) v(xdut.xcore.wl7)
.save v(xdut.xcore.wl8) v(xdut.xcore.wl9) v(xdut.xcore.wl10) v(xdut.xcore.wl11)
.save v(xdut.xcore.wl12) v(xdut.xcore.wl13) v(xdut.xcore.wl14) v(xdut.xcore.wl15)
.save v(xdut.xcore.csel0) v(xdut.xcore.csel1) v(xdut.xcore.csel2) v(xdut.xcore.csel3)
.save v(xdut.xcore.wlen) v(xdut.xcore.dl3) v(xdut.xcore.dlb3)
.save v(xdut.xcore.sa_out3) v(xdut.xcore.sa_outb3) v(xdut.xcore.pd3)
