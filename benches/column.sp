rutsa column: reads and writes of the critical column, and reads with its wordline held off
.param vhl_sel=0
.include $ROOT/benches/column.spice
.include $ROOT/build/benches/column_stim.spice
vsupply vdd 0 {vdd}
vvhl src_vhl_sel_base 0 {vdd*vhl_sel}
* row 15 is selected but for the reads flagged no_wordline, where it is deselected and the
* control runs the read unchanged with no cell on the bitlines
xdeselect wl_allow vss vss vdd vdd row15_low_b sky130_fd_sc_hd__inv_1

.param maxstep=70p
.tran 100p {period*(cycles+0.5)} 0 {maxstep}

.control
set num_threads=1
run
rusage time trantime tranpoints traniter
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata column.dat all
.endc
.end
