rutsa energy: read energy at 50 MHz, block by block, at both vhl_sel values
.param vhl_sel=0
.include $ROOT/spice/column.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/slice.spice
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/rutsa.spice
.include $ROOT/build/benches/energy_stim.spice

* the drivers run from the testbench supply, each block of the macro from its own booked one
vsupply vdd 0 {vdd}
vground vss 0 0
varray vdd_array 0 {vdd}
vlatch vdd_latch 0 {vdd}
vcontrol vdd_ctl 0 {vdd}
vclock vdd_clock 0 {vdd}
venable vdd_enable 0 {vdd}
vpre vdd_pre 0 {vdd}
vwlen vdd_wlen 0 {vdd}
vse vdd_se 0 {vdd}
vwdrv vdd_wdrv 0 {vdd}
vrowdec vdd_rowdec 0 {vdd}
vcoldec vdd_coldec 0 {vdd}
vslice vdd_slice 0 {vdd}
vwd vdd_wd 0 {vdd}
vdout vdd_dout 0 {vdd}
vvhl src_vhl_sel_base 0 {vdd*vhl_sel}
xdut vdd_array vdd_latch vdd_ctl vdd_clock vdd_enable vdd_pre vdd_wlen vdd_se vdd_wdrv
+ vdd_rowdec vdd_coldec vdd_slice vdd_wd vdd_dout vss
+ clk csb web addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 vhl_sel
+ dout0 dout1 dout2 dout3 rutsa_core
cload0 dout0 vss 20f
cload1 dout1 vss 20f
cload2 dout2 vss 20f
cload3 dout3 vss 20f

.save v(clk) v(vdd) v(dout0) v(dout3) i(varray) i(vlatch) i(vcontrol) i(vclock) i(venable) i(vpre)
.save i(vwlen) i(vse) i(vwdrv) i(vrowdec) i(vcoldec) i(vslice) i(vwd) i(vdout)
.param maxstep=50p
.tran 100p {period*(cycles+0.5)} 0 {maxstep}

.control
set num_threads=1
foreach sel 0 1
  alterparam vhl_sel = $sel
  reset
  run
  rusage time trantime tranpoints traniter

  * four read cycles, from the first read's rising edge to the fifth edge
  meas tran supply avg v(vdd) from=70n to=150n
  meas tran q_array integ i(varray) from=70n to=150n
  meas tran q_latch integ i(vlatch) from=70n to=150n
  meas tran q_control integ i(vcontrol) from=70n to=150n
  meas tran q_clock integ i(vclock) from=70n to=150n
  meas tran q_enable integ i(venable) from=70n to=150n
  meas tran q_pre integ i(vpre) from=70n to=150n
  meas tran q_wlen integ i(vwlen) from=70n to=150n
  meas tran q_se integ i(vse) from=70n to=150n
  meas tran q_wdrv integ i(vwdrv) from=70n to=150n
  meas tran q_rowdec integ i(vrowdec) from=70n to=150n
  meas tran q_coldec integ i(vcoldec) from=70n to=150n
  meas tran q_slice integ i(vslice) from=70n to=150n
  meas tran q_wd integ i(vwd) from=70n to=150n
  meas tran q_dout integ i(vdout) from=70n to=150n
  let array_pj = -q_array * supply * 0.25e12
  let latch_pj = -q_latch * supply * 0.25e12
  let control_pj = -q_control * supply * 0.25e12
  let clock_pj = -q_clock * supply * 0.25e12
  let enable_pj = -q_enable * supply * 0.25e12
  let pre_pj = -q_pre * supply * 0.25e12
  let wlen_pj = -q_wlen * supply * 0.25e12
  let se_pj = -q_se * supply * 0.25e12
  let wdrv_pj = -q_wdrv * supply * 0.25e12
  let rowdec_pj = -q_rowdec * supply * 0.25e12
  let coldec_pj = -q_coldec * supply * 0.25e12
  let slice_pj = -q_slice * supply * 0.25e12
  let wd_pj = -q_wd * supply * 0.25e12
  let dout_pj = -q_dout * supply * 0.25e12
  let control_rest_pj = control_pj
  let control_pj = control_rest_pj + clock_pj + enable_pj + pre_pj + wlen_pj + se_pj + wdrv_pj
  let domain_pj = control_pj + latch_pj + rowdec_pj + coldec_pj
  let read_pj = domain_pj + array_pj + slice_pj + wd_pj + dout_pj
  echo "array_pj_vhl$sel = $&array_pj"
  echo "latch_pj_vhl$sel = $&latch_pj"
  echo "control_pj_vhl$sel = $&control_pj"
  echo "rowdec_pj_vhl$sel = $&rowdec_pj"
  echo "coldec_pj_vhl$sel = $&coldec_pj"
  echo "slice_pj_vhl$sel = $&slice_pj"
  echo "wd_pj_vhl$sel = $&wd_pj"
  echo "dout_pj_vhl$sel = $&dout_pj"
  echo "domain_pj_vhl$sel = $&domain_pj"
  echo "control_rest_pj_vhl$sel = $&control_rest_pj"
  echo "control_clock_pj_vhl$sel = $&clock_pj"
  echo "control_enable_pj_vhl$sel = $&enable_pj"
  echo "control_pre_pj_vhl$sel = $&pre_pj"
  echo "control_wlen_pj_vhl$sel = $&wlen_pj"
  echo "control_se_pj_vhl$sel = $&se_pj"
  echo "control_wdrv_pj_vhl$sel = $&wdrv_pj"
  echo "read_pj_vhl$sel = $&read_pj"

  * two writes that invert every stored bit, every booked supply
  let i_macro = i(varray) + i(vlatch) + i(vcontrol) + i(vclock) + i(venable) + i(vpre) + i(vwlen)
  let i_macro = i_macro + i(vse) + i(vwdrv) + i(vrowdec) + i(vcoldec) + i(vslice) + i(vwd) + i(vdout)
  meas tran q_write integ i_macro from=170n to=210n
  let write_pj = -q_write * supply * 0.5e12
  echo "write_pj_vhl$sel = $&write_pj"
  if $sel = 0
    set read_first = "$&read_pj"
  else
    set read_second = "$&read_pj"
  end
end

* the row is judged on the costlier of the two detector settings
let read_vhl0 = $read_first
let read_vhl1 = $read_second
let read_max = read_vhl0
if read_vhl1 > read_max
  let read_max = read_vhl1
end
echo "read_pj = $&read_max"
.endc
.end
