rutsa sense: sense energy of the power-down amplifier against the same amplifier held on
.param vhl_sel=0
.include $ROOT/benches/column.spice
.include $ROOT/build/benches/sense_stim.spice
vsupply vdd 0 {vdd}
vvhl src_vhl_sel_base 0 {vdd*vhl_sel}
xselect_tie vdd vss vss vdd vdd row15_low_b sky130_fd_sc_hd__inv_1

* baseline on the same data lines: pd tied high, se held through the clock-high half of a read
vbase vdd_base 0 {vdd}
xbase_se clk we_b vss vss vdd vdd se_base sky130_fd_sc_hd__and2_1
xbase vdd_base vss dl dlb se_base vdd base_out base_outb base_mirror base_mirrorb sense_amp
xbase_load vdd vss se_base base_out base_outb base_mirror base_mirrorb base_dout dout_latch
cbase_load base_dout vss 20f

* the baseline slice carries the wire that the drawn slice's extraction gives the same nets
* (ground and coupling); the data lines are shared
cbase_out_wire base_out vss {8.5f*wire_scale}
cbase_outb_wire base_outb vss {8.9f*wire_scale}
cbase_mirror_wire base_mirror vss {6.9f*wire_scale}
cbase_mirrorb_wire base_mirrorb vss {6.6f*wire_scale}
cbase_se_wire se_base vss {13.8f*wire_scale}

.save v(clk) v(vdd) v(vhl_sel) v(dout3) v(pd3) v(se_base) i(vsense) i(vbase)
.param maxstep=50p
.tran 100p {period*(cycles+0.5)} 0 {maxstep}

.control
set num_threads=1

* one run at each vhl_sel value, the deck's own value first. Each run makes a plot of its
* own, so the figures cross between runs as shell variables.
foreach pass 0 1
  if $pass > 0
    let base_level = (1 - $vhl_first) * $supply_first
    alter vvhl dc = $&base_level
  end
  run
  rusage time trantime tranpoints traniter

  * four read cycles, from the first read's rising edge to the fifth edge
  meas tran supply avg v(vdd) from=70n to=150n
  meas tran vhl_level avg v(vhl_sel) from=70n to=150n
  meas tran q_apd integ i(vsense) from=70n to=150n
  meas tran q_base integ i(vbase) from=70n to=150n
  let vhl_now = vhl_level > supply / 2
  let apd_now = -q_apd * supply * 0.25e12
  let base_now = -q_base * supply * 0.25e12
  let ratio_now = 100 * apd_now / base_now
  if $pass < 1
    set vhl_first = $&vhl_now
    set supply_first = $&supply
  end
  if vhl_now > 0.5
    set apd_vhl1 = $&apd_now
    set base_vhl1 = $&base_now
    set ratio_vhl1 = $&ratio_now
  else
    set apd_vhl0 = $&apd_now
    set base_vhl0 = $&base_now
    set ratio_vhl0 = $&ratio_now
  end
end

* a value left out by both runs is an unset variable, which voids the deck
echo "apd_pj_vhl0 = $apd_vhl0"
echo "base_pj_vhl0 = $base_vhl0"
echo "ratio_pct_vhl0 = $ratio_vhl0"
echo "apd_pj_vhl1 = $apd_vhl1"
echo "base_pj_vhl1 = $base_vhl1"
echo "ratio_pct_vhl1 = $ratio_vhl1"

* the row takes the larger ratio, with its own energies
let ratio_pct = $ratio_vhl0
let apd_pj = $apd_vhl0
let base_pj = $base_vhl0
if $ratio_vhl1 > $ratio_vhl0
  let ratio_pct = $ratio_vhl1
  let apd_pj = $apd_vhl1
  let base_pj = $base_vhl1
end
echo "apd_pj = $&apd_pj"
echo "base_pj = $&base_pj"
echo "ratio_pct = $&ratio_pct"
.endc
.end
