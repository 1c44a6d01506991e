rutsa checkerboard: all 64 words, then the inverse on the farthest row
.param vhl_sel=0
.include $ROOT/benches/macro.spice
.include $ROOT/build/benches/checkerboard_stim.spice
vsupply vdd 0 {vdd}
vvhl src_vhl_sel_base 0 {vdd*vhl_sel}

* a count of read errors is this bench's only row, so it runs at a looser relative tolerance
* and a longer step; dout is sampled about 15 ns after it settles at the slowest corner
.option reltol=3e-3
.param maxstep=200p
.tran 100p {period*(cycles+0.5)} 0 {maxstep}

.control
set num_threads=1
run
rusage time trantime tranpoints traniter
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata checkerboard.dat all
.endc
.end
