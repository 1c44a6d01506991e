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
  * writes that invert them, and the three random reads at the end
  let read_from = 90n
  let read_to = 130n
  let write_from = 130n
  let write_to = 170n
  let random_from = 230n
  let random_to = 290n
  meas tran supply avg v(vdd) from=$&read_from to=$&random_to

  * each booked net over the reads, and the block sums
  let read_pj = 0
  let random_pj = 0
  let write_pj = 0
  let control_pj = 0
  foreach net array latch control clock enable pre wlen se wdrv rowdec coldec slice wd dout
    meas tran q_read integ i(v$net) from=$&read_from to=$&read_to
    meas tran q_random integ i(v$net) from=$&random_from to=$&random_to
    meas tran q_write integ i(v$net) from=$&write_from to=$&write_to
    let net_pj = -q_read * supply * 0.5e12
    let read_pj = read_pj + net_pj
    let random_pj = random_pj - q_random * supply * 1e12 / 3
    let write_pj = write_pj - q_write * supply * 0.5e12
    echo {$net}_pj_vhl$sel = $&net_pj
  end
  foreach net control clock enable pre wlen se wdrv
    meas tran q_read integ i(v$net) from=$&read_from to=$&read_to
    let control_pj = control_pj - q_read * supply * 0.5e12
  end
  echo control_block_pj_vhl$sel = $&control_pj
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
