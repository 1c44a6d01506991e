rutsa hold: every pin from a dfxtp_1 whose clock leads clk, so each pin changes just after the edge that captures it
.param vhl_sel=0
* fclk carries 13 clock pins, so its source leads clk's by more than the 100 ps wanted at the pins
.param flop_lead=135p
.include $ROOT/benches/macro.spice
.include $ROOT/build/benches/hold_stim.spice
vsupply vdd 0 {vdd}
vvhl src_vhl_sel_base 0 {vdd*vhl_sel}
.save v(fclk)

* a count of read errors is this bench's only row, so it runs at a looser relative tolerance
.option reltol=3e-3
.param maxstep=100p
.tran 100p {period*(cycles+0.5)} 0 {maxstep}

.control
set num_threads=1
run
rusage time trantime tranpoints traniter

* lead of the flops' clock pin over clk at the first timed edge
meas tran vtop max v(clk) from=5n to=20n
let half = vtop / 2
meas tran t_flop when v(fclk)=$&half rise=2
meas tran t_clk when v(clk)=$&half rise=1
let flop_lead_ps = (t_clk - t_flop) * 1e12
echo "flop_lead_ps = $&flop_lead_ps"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hold.dat all
.endc
.end
