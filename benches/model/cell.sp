rutsa cell: read current of one bit cell into a precharged column
.include $ROOT/spice/column.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* the precharge lets go of the bitline just before the wordline rises, because the minimum
* precharge devices cannot hold the bitline against a cell that is already on
vpre src_pre_b 0 pwl(0 0 2n 0 2.1n {vdd})
vwl src_wl 0 pwl(0 0 2.1n 0 2.2n {vdd})
xbpre src_pre_b vss vss vdd vdd pre_b sky130_fd_sc_hd__buf_4
xbwl src_wl vss vss vdd vdd wl sky130_fd_sc_hd__buf_4

* the cell reads a 0 through an ammeter into a column whose own cells stay off
xcell vdd vss wl cell_bl cell_blb bitcell
vmeter bl cell_bl 0
vmeterb blb cell_blb 0
.ic v(xcell.q)=0 v(xcell.qb)={vdd}
xload vdd vss pre_b vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bl blb column

.save v(vdd) v(bl) v(blb) v(wl) i(vmeter)
.tran 10p 4n 0 20p

.control
set num_threads=1
run
rusage time trantime tranpoints traniter

meas tran supply avg v(vdd) from=0 to=1n
let vhalf = supply / 2
let vsplit = supply - 0.1
meas tran t_wordline when v(wl)=$&vhalf rise=1
meas tran t_split when v(bl)=$&vsplit fall=1
meas tran charge integ i(vmeter) from=$&t_wordline to=$&t_split
let i_cell_ua = charge / (t_split - t_wordline) * 1e6
echo "i_cell_ua = $&i_cell_ua"
.endc
.end
