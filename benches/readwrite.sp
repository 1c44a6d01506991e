rutsa readwrite: both values into four words, the farthest among them, read back
.param vhl_sel=0
.include $ROOT/benches/macro.spice
.include $ROOT/build/benches/readwrite_stim.spice
vsupply vdd 0 {vdd}
vvhl src_vhl_sel_base 0 {vdd*vhl_sel}

.param maxstep=70p
.tran 100p {period*(cycles+0.5)} 0 {maxstep}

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
