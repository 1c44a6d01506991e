rutsa bitline: capacitance that a cell of row 15 discharges through the drawn slice's column mux
.param vhl_sel=0
.include $ROOT/spice/column.spice
.include $ROOT/build/netlist/bitcell.spice
.include $ROOT/build/netlist/precharge.spice
.include $ROOT/build/netlist/wordline_driver.spice
.include $ROOT/build/netlist/dummy_row.spice
.include $ROOT/build/netlist/write_driver.spice
.include $ROOT/build/netlist/dout_latch.spice

vsupply vdd 0 {vdd}
vsense vdd_sense 0 {vdd}
vground vss 0 0
vvhl vhl 0 {vdd*vhl_sel}

* precharge ends at 2 ns, and the wordline and se rise 0.2 ns later, as in the slice bench
vpre src_pre_b 0 pwl(0 0 2n 0 2.1n {vdd})
vsel src_csel_b 0 pwl(0 {vdd} 2.2n {vdd} 2.3n 0)
vse src_se 0 pwl(0 0 2.2n 0 2.3n {vdd})
xbpre src_pre_b vss vss vdd vdd pre_b sky130_fd_sc_hd__buf_4
xbsel src_csel_b vss vss vdd vdd csel_b sky130_fd_sc_hd__buf_2
xbse src_se vss vss vdd vdd se sky130_fd_sc_hd__buf_2
xbcsel vdd vss vss vdd vdd csel0 sky130_fd_sc_hd__buf_2

* column 0 keeps its 16 cells off and takes the reading cell through an ammeter, so its
* bitline carries one access device more than in the array. The other three positions
* keep their wordlines off and their precharge on, as in the macro
xwordline15_0 vdd vss vss csel_b wl15_0 wordline_driver
xrowload vdd vss wl15_0 dummy_row
xcell vdd vss wl15_0 cell_bl cell_blb bitcell
vmeter bl0 cell_bl 0
vmeterb blb0 cell_blb 0
xcolumn0 vdd vss pre_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl0 blb0 column
xcolumn1 vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl1 blb1 column
xcolumn2 vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl2 blb2 column
xcolumn3 vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl3 blb3 column
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

xslice vdd vdd_sense vss csel0 vss vss vss bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 dl dlb se vhl pd arm
+ sa_out sa_outb mirror mirrorb slice
xwd vdd vss pre_b vss vss dl dlb write_driver
xdout vdd vss arm sa_out sa_outb mirror mirrorb dout dout_latch
cload dout vss 20f

.save v(vdd) v(dl) v(dlb) v(bl0) v(wl15_0) i(vmeter)
.tran 10p 4n 0 20p

.control
set num_threads=1
run
rusage time trantime tranpoints traniter

* the window starts once the coupling of the wordline and se edges has passed
meas tran supply avg v(vdd) from=0 to=2n
let vstart = supply - 0.02
let vend = supply - 0.12
meas tran t_start when v(dl)=$&vstart fall=1
meas tran t_end when v(dl)=$&vend fall=1
meas tran charge integ i(vmeter) from=$&t_start to=$&t_end
let c_bl_ff = charge / 0.1 * 1e15
echo "c_bl_ff = $&c_bl_ff"
.endc
.end
