rutsa energy: read energy at 50 MHz by block and by booked net, at both vhl_sel values
.param vhl_sel=0
.include $ROOT/spice/column.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/slice.spice
.include $ROOT/spice/row_decoder.spice
.include $ROOT/spice/rutsa.spice
.include $ROOT/build/benches/energy_stim.spice

* the drivers run from the testbench supply, each booked net of the macro from its own source
vsupply vdd 0 {vdd}
vground vss 0 0
varray vdd_array 0 {vdd}
vlatch vdd_latch 0 {vdd}
vcontrol_rest vdd_ctl 0 {vdd}
vclock vdd_clock 0 {vdd}
venable vdd_enable 0 {vdd}
vpre vdd_pre 0 {vdd}
vwlen vdd_wlen 0 {vdd}
vse vdd_se 0 {vdd}
vwdrv vdd_wdrv 0 {vdd}
vpredecode vdd_predecode 0 {vdd}
vwordline vdd_wordline 0 {vdd}
vcolsel vdd_colsel 0 {vdd}
vcolpre vdd_colpre 0 {vdd}
vslice0 vdd_slice0 0 {vdd}
vslice1 vdd_slice1 0 {vdd}
vslice2 vdd_slice2 0 {vdd}
vslice3 vdd_slice3 0 {vdd}
vwd vdd_wd 0 {vdd}
vdout vdd_dout 0 {vdd}
vvhl src_vhl_sel_base 0 {vdd*vhl_sel}
xdut vdd_array vdd_latch vdd_ctl vdd_clock vdd_enable vdd_pre vdd_wlen vdd_se vdd_wdrv
+ vdd_predecode vdd_wordline vdd_colsel vdd_colpre vdd_slice0 vdd_slice1 vdd_slice2 vdd_slice3
+ vdd_wd vdd_dout vss
+ clk csb web addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 vhl_sel
+ dout0 dout1 dout2 dout3 rutsa_core
cload0 dout0 vss 20f
cload1 dout1 vss 20f
cload2 dout2 vss 20f
cload3 dout3 vss 20f

.save v(clk) v(vdd) v(dout0) v(dout3) i(varray) i(vlatch) i(vcontrol_rest) i(vclock) i(venable)
.save i(vpre) i(vwlen) i(vse) i(vwdrv) i(vpredecode) i(vwordline) i(vcolsel) i(vcolpre)
.save i(vslice0) i(vslice1) i(vslice2) i(vslice3) i(vwd) i(vdout)
.param maxstep=100p
.tran 100p {period*(cycles+0.5)+1n} 0 {maxstep}

.control
set num_threads=1

foreach sel 0 1
  alterparam vhl_sel = $sel
  reset
  run
  rusage time trantime tranpoints traniter

  * windows from rising edge to rising edge: the booked reads of words 63 and 0, the two
  * writes that invert them, and the two random reads at the end
  let read_from = 70n
  let read_to = 110n
  let write_from = 110n
  let write_to = 150n
  let random_from = 190n
  let random_to = 230n
  meas tran supply avg v(vdd) from=$&read_from to=$&random_to

  * each booked net over the reads, then the block sums
  let read_pj = 0
  let random_pj = 0
  let write_pj = 0
  foreach net array latch control_rest clock enable pre wlen se wdrv predecode wordline colsel colpre slice0 slice1 slice2 slice3 wd dout
    meas tran q_read integ i(v$net) from=$&read_from to=$&read_to
    meas tran q_random integ i(v$net) from=$&random_from to=$&random_to
    meas tran q_write integ i(v$net) from=$&write_from to=$&write_to
    let net_pj = -q_read * supply * 0.5e12
    let read_pj = read_pj + net_pj
    let random_pj = random_pj - q_random * supply * 0.5e12
    let write_pj = write_pj - q_write * supply * 0.5e12
    echo {$net}_pj_vhl$sel = $&net_pj
  end
  let block_pj = 0
  foreach net control_rest clock enable pre wlen se wdrv
    meas tran q_read integ i(v$net) from=$&read_from to=$&read_to
    let block_pj = block_pj - q_read * supply * 0.5e12
  end
  echo control_pj_vhl$sel = $&block_pj
  let block_pj = 0
  foreach net predecode wordline colsel colpre
    meas tran q_read integ i(v$net) from=$&read_from to=$&read_to
    let block_pj = block_pj - q_read * supply * 0.5e12
  end
  echo decoders_pj_vhl$sel = $&block_pj
  let block_pj = 0
  foreach net slice0 slice1 slice2 slice3
    meas tran q_read integ i(v$net) from=$&read_from to=$&read_to
    let block_pj = block_pj - q_read * supply * 0.5e12
  end
  echo slices_pj_vhl$sel = $&block_pj
  echo read_pj_vhl$sel = $&read_pj
  echo random_pj_vhl$sel = $&random_pj
  echo write_pj_vhl$sel = $&write_pj

  * figures cross between runs as shell variables, because each run makes a plot of its own
  if $sel = 0
    set read_first = "$&read_pj"
    set random_first = "$&random_pj"
  else
    set read_second = "$&read_pj"
    set random_second = "$&random_pj"
  end
end

* the row is judged on the costlier of the two detector settings
let read_vhl0 = $read_first
let read_vhl1 = $read_second
let read_max = read_vhl0
if read_vhl1 > read_max
  let read_max = read_vhl1
end
let random_vhl0 = $random_first
let random_vhl1 = $random_second
let random_max = random_vhl0
if random_vhl1 > random_max
  let random_max = random_vhl1
end
echo "read_pj = $&read_max"
echo "random_pj = $&random_max"
.endc
.end
