rutsa readwrite: both values into four words, the farthest among them, read back
.param vhl_sel=0
.include $ROOT/benches/macro.spice
.include $ROOT/build/benches/readwrite_stim.spice
vsupply vdd 0 {vdd}
vvhl src_vhl_sel_base 0 {vdd*vhl_sel}

.tran 100p 370n 0 100p

.control
set num_threads=1
run
rusage time trantime tranpoints traniter
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata readwrite.dat all
.endc
.end
