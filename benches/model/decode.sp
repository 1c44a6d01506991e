rutsa decode: clk pin to the far local wordline, wl15_3 of word 63
.param vhl_sel=0
.include $ROOT/benches/timing.spice
.include $ROOT/spice/row_decoder.spice
.include decode_stim.spice
vsupply vdd 0 {vdd}
vvhl src_vhl_sel_base 0 {vdd*vhl_sel}

.save v(vdd) v(clk) v(wl15_3) v(wlen)
.tran 100p {period*(cycles+0.5)} 0 70p

.control
set num_threads=1
run
rusage time trantime tranpoints traniter

meas tran supply avg v(vdd) from=0 to=5n
let vhalf = supply / 2
* the second edge reads word 63
meas tran t_clock when v(clk)=$&vhalf rise=2
meas tran t_wordline when v(wl15_3)=$&vhalf rise=1
let t_dec_ns = (t_wordline - t_clock) * 1e9
echo "t_dec_ns = $&t_dec_ns"
.endc
.end
