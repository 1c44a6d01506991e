rutsa energy: read energy at 50 MHz with the array, control and slice shares
.param vhl_sel=0
.include $ROOT/spice/column.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/slice.spice
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/rutsa.spice
.include $ROOT/build/benches/energy_stim.spice

* the drivers run from the testbench supply, the macro from three booked ones
vsupply vdd 0 {vdd}
vground vss 0 0
varray vdd_array 0 {vdd}
vcontrol vdd_ctl 0 {vdd}
vslice vdd_slice 0 {vdd}
vvhl src_vhl_sel_base 0 {vdd*vhl_sel}
xdut vdd_array vdd_ctl vdd_slice vss clk csb web addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 vhl_sel
+ dout0 dout1 dout2 dout3 rutsa_core
cload0 dout0 vss 20f
cload1 dout1 vss 20f
cload2 dout2 vss 20f
cload3 dout3 vss 20f

.save v(clk) v(vdd) v(dout0) v(dout3) i(varray) i(vcontrol) i(vslice)
.param maxstep=50p
.tran 100p {period*(cycles+0.5)} 0 {maxstep}

.control
set num_threads=1
run
rusage time trantime tranpoints traniter

* four read cycles, from the first read's rising edge to the fifth edge
meas tran supply avg v(vdd) from=70n to=150n
meas tran q_array integ i(varray) from=70n to=150n
meas tran q_control integ i(vcontrol) from=70n to=150n
meas tran q_slice integ i(vslice) from=70n to=150n
let array_pj = -q_array * supply * 0.25e12
let control_pj = -q_control * supply * 0.25e12
let slice_pj = -q_slice * supply * 0.25e12
let read_pj = array_pj + control_pj + slice_pj
echo "array_pj = $&array_pj"
echo "control_pj = $&control_pj"
echo "slice_pj = $&slice_pj"
echo "read_pj = $&read_pj"
.endc
.end
