rutsa sense: sense energy of the power-down amplifier against the same amplifier held on
.param vhl_sel=0
.include $ROOT/benches/column.spice
.include $ROOT/build/benches/sense_stim.spice
vsupply vdd 0 {vdd}
vvhl src_vhl_sel_base 0 {vdd*vhl_sel}
xrow15 vdd vss vss vss wlen wl15 row_driver

* baseline on the same data lines: pd tied high, se held through the clock-high half of a read
vbase vdd_base 0 {vdd}
xbase_se clk we_b vss vss vdd vdd se_base sky130_fd_sc_hd__and2_1
xbase vdd_base vss dl dlb se_base vdd base_out base_outb base_mirror base_mirrorb sense_amp
xbase_load vdd vss se_base base_out base_outb base_mirror base_mirrorb base_dout dout_latch
cbase_load base_dout vss 20f

.save v(clk) v(vdd) v(dout3) v(pd3) v(se_base) i(vsense) i(vbase)
.param maxstep=50p
.tran 100p {period*(cycles+0.5)} 0 {maxstep}

.control
set num_threads=1
run
rusage time trantime tranpoints traniter

* four read cycles, from the first read's rising edge to the fifth edge
meas tran supply avg v(vdd) from=70n to=150n
meas tran q_apd integ i(vsense) from=70n to=150n
meas tran q_base integ i(vbase) from=70n to=150n
let apd_pj = -q_apd * supply * 0.25e12
let base_pj = -q_base * supply * 0.25e12
let ratio_pct = 100 * apd_pj / base_pj
echo "apd_pj = $&apd_pj"
echo "base_pj = $&base_pj"
echo "ratio_pct = $&ratio_pct"
.endc
.end
