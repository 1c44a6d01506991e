rutsa idle: supply current with the clock stopped low, once the macro has settled
.param vhl_sel=0
.include $ROOT/benches/macro.spice
.include $ROOT/build/benches/idle_stim.spice
vsupply vdd 0 pwl(0 0 60n {vdd})
vvhl src_vhl_sel_base 0 {vdd*vhl_sel}

* the supply current still falls some hundreds of ns after a read, so the tail is long
.option reltol=3e-3
.param maxstep=100p
.tran 100p {period*(cycles+0.5)+stop} 0 {maxstep}

.control
set num_threads=1
run
rusage time trantime tranpoints traniter

* the last 20 ns of the tail against the 20 ns before
let tail_end = time[length(time) - 1]
let early_from = tail_end - 40n
let late_from = tail_end - 20n
meas tran i_early avg i(vsupply) from=$&early_from to=$&late_from
meas tran i_idle avg i(vsupply) from=$&late_from to=$&tail_end
let idle_ua = abs(i_idle) * 1e6
let idle_drift_pct = (abs(i_early) - abs(i_idle)) / abs(i_idle) * 100
echo "idle_ua = $&idle_ua"
echo "idle_drift_pct = $&idle_drift_pct"
.endc
.end
