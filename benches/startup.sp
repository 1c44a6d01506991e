rutsa startup: supply ramp from 0 V with the clock running, then a write and read of both values
.param vhl_sel=0
.include $ROOT/benches/macro.spice
.include $ROOT/build/benches/startup_stim.spice
vsupply vdd 0 pwl(0 0 60n {vdd})
vvhl src_vhl_sel_base 0 {vdd*vhl_sel}

* a count of read errors is this bench's only row, so it runs at a looser relative tolerance
.option reltol=3e-3
.param maxstep=100p
.tran 100p {period*(cycles+0.5)} 0 {maxstep}

.control
set num_threads=1
run
rusage time trantime tranpoints traniter

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.dat all
.endc
.end
