Design notes
============

Each failure met while building the first circuit, with its cause and the fix. Figures
name the bench that showed them. Slice bench means a development deck of one amplifier
with its threshold gates, detector and dout latch into 20 fF, driven by ideal data-line
ramps; it is not a project bench and is not committed.

PMOS mirror left the pair in triode
-----------------------------------

The first amplifier used a pfet_01v8 mirror, as planned for matching. At balance the pair's
drain sits one Vsg,p below vdd and its source one Vgs,n below vdd, so its drain-source
voltage is Vgs,n - Vsg,p, which is negative at every corner (Vsg,p of 1.12 V against
Vgs,n of 0.88 V at tt, at 5 uA). The zero-split floor fell to 0.55 V at tt and 0.32 V at
ss_cold, the offset sigma was near 16 mV over 10 seeds, and pd never fell at ss_cold.
The mirror is now pfet_01v8_lvt, W=4 L=1.

Schmitt thresholds far below the floor
--------------------------------------

The first Schmitt buffers had a PMOS input stack with a PMOS feedback device to vss, which
lowers the falling trip. A DC sweep at tt gave 0.18 V for the upper cell, and the lower
cell never tripped, so pd never fell with vhl_sel at 0 and fell late with it at 1 (column
bench at tt). A threshold set that low also needs the data lines nearly discharged.

An absolute threshold does not track the floor
----------------------------------------------

With the lvt mirror the floor is vdd - Vgs,n of the pair at half the tail current, while a
ratioed gate with a pfet_01v8 input trips near vdd - abs(Vtp). The two move apart with
temperature and process: at ff, 1.98 V, 105 C the gate tripped at 1.29 V against a 1.05 V
floor, so 3 mV of offset fired it; at ss, 1.62 V, -40 C it needed 216 mV of split. No sizing
of that gate holds at every corner.

The fix makes every threshold a replica of the pair device. The detect device is an
nfet_01v8 whose source is the output it watches, like the pair device's source on the
tail node, and whose drain x is loaded by an lvt copy of the half's own mirror. The copy
carries a fixed share of that half's tail current at every corner, so x collapses when the
output falls a set amount below the floor. The detect device's length sets that amount.

Start of sensing tripped the data gates
---------------------------------------

When se rises, both outputs fall from vdd towards the tail node while the heavily loaded
mirror node lags, so the copy is still off. A detect device with its gate at vdd then
discharged x with no split at all (slice bench at ss, sf and ff at -40 C, 1 mV of split),
and both data gates fired. The detect device's gate is now the opposite amplifier output.
A common-mode dip of both outputs leaves it off, and a real split, which raises the other
output to vdd, turns it fully on.

x floating at mid-rail after pd
-------------------------------

After pd the outputs are reset to vdd and the mirrors are off, so an x node left part-way
down floated, and the Schmitt inverter behind it drew 14 uA (slice bench at tt). A device
latching x low drew 60 uA instead, through the detect device from the output being reset.
pd now closes both Schmitt enables and the data-gate arm (arm is se and not pd), so every x
is precharged high as soon as pd falls, and PMOS resets also pull the mirror and tail nodes
up. The slice's supply current 4 ns after pd fell to 0.13 uA at tt.

The high data line sags while the other half collapses
-----------------------------------------------------

In a read the data line that should stay high sags by about 0.3 V (readwrite bench at tt,
read of word 63). It is the gate of the output-side pair device in the half whose output
falls, and that half's tail node collapses from its resting level to vss with the output,
coupling through the device's gate-source capacitance. By then the other data line is
below 0.5 V, so the read is not disturbed. PMOS resets on the tail nodes, added at first so
that nothing recharged slowly after pd, were blamed for the sag and removed; the sag is the
same without them, and they stay out because the plan has none.

A point value of a supply current rings
---------------------------------------

The sense supply's current, read at the single instant 3 ns after pd, alternated between
+4 and -4 uA from one time point to the next (column bench at tt), because a voltage
source driving capacitance alone carries the integration method's ringing. The figure is
now the average over the nanosecond around that instant, 0.36 uA at tt.

Current after pd at ff_hot
--------------------------

The sense supply carries 0.81 uA 3 ns after pd at ff, 1.98 V, 105 C, against the
specification's 0.5 uA (column bench). By then se has fallen and the amplifier's nodes
and the detector are recovering, so the current decays, to 0.58 uA at 5 ns. An nfet that
lifts each tail node to its resting level while pd is low gave 0.76 uA (trial copy, column
bench at ff_hot), so it was not adopted. The device currents averaged over that window
put most of the rest in the detector's NAND stack and the lower Schmitt's inverter. The row
is listed as unmet.

Read energy over the limit
--------------------------

A read at 50 MHz takes 4.60 pJ at tt against the specification's 3.0 pJ (energy bench in
the CI run): 0.61 pJ for the array, 1.31 pJ for the control, decoders and input latches, and
2.68 pJ for the four slices. Each amplifier draws about 90 uA at balance and stays on for
about 2 ns, until the selected Schmitt buffer trips, and its two lvt mirror nodes (about
65 fF each) swing by 0.8 V every read. Tripping the Schmitt buffers earlier, with shorter
detect devices and larger copies, saved only 0.07 pC a slice and brought the pd margin down
to 70 ps at ff, 1.98 V, -40 C (slice bench), so it was not kept. The row is listed as unmet.

Done latch cleared too early
----------------------------

The done latch was first cleared from clk_b. That let not_done rise while clk_buf was still
high, and wlen pulsed at the clock fall. It is cleared from clk_low, one stage after clk_buf
falls.

Input latches closed six stages after clk
-----------------------------------------

lat_en and lat_enb came from pre_b, so the input latches closed six stages after the clk
pin (clk_b, clk_buf, pre_n, pre_b, lat_en, and lat_mid with lat_enb). lat_en fell 245 ps
after clk at tt (column bench), and a pin that changed about 100 ps after the edge was
still taken. Pins from same-clock dfxtp_1 flops whose clock led clk by 95 ps overwrote
the access that the edge had started. lat_en is now a NOR of the clk pin and pre_b, and
falls 46 ps after clk at tt (column bench); lat_enb is its inverse. The latches still
open only once pre_b has fallen, which waits for dwl. Each latch passes d through a
minimum inverter ahead of its clocked stage, so that a change at the edge reaches the
clocked stage after it has closed. In a development deck of one latch under the
13-latch enable load, a change of d 17 ps before clk at ff, 1.98 V, 105 C and 50 ps
before clk at tt was no longer taken. The hold bench and the setup-hold search give the
figures of record (datasheet). The inverter costs energy, because every pin toggles
twice a cycle in the energy bench (latch share 0.04 pJ before, 0.12 pJ after, at tt).

A latch with a transmission gate and an unclocked weak keeper would have halved the load
on lat_en and lat_enb. In the same development deck it could not be written in time: with
a keeper of L=2 um the state node stopped at 0.7 V when the gate closed at tt, and with
L=4 um the output had not settled 1.7 ns after closing. It was not adopted.

Dummy wordline lighter than a row
---------------------------------

Every access device of the dummy row had both ends at vdd, so no channel formed when dwl
rose, and dwl carried about 11 fF against about 21 fF for a real row. dwl fell early and
write_guard read optimistic. Half the dummy devices now have both ends at vss, so their
channel forms as on the 0 side of a real cell, and the dummy wire is 6.4 fF as in the
array. In the whole-macro readwrite sequence at tt, dwl now falls below 10% of vdd 11 ps
after the written row does. write_guard also moved with the latch change above, because
lat_en now rises through the NOR's series pfets after pre_b falls: 249 ps before both
changes and 518 ps after them (column bench at tt, vhl_sel 0). With the drivers of the
energy work below (bae1e6f) it is 405 ps at ff_hot, the least over every corner and both
vhl_sel values (column bench), and 504 ps in a whole-macro run of the readwrite sequence
at tt with lat_en saved (a development copy of the readwrite deck, not committed).

Read energy of the control domain
---------------------------------

The energy bench books each block on its own supply, and the control block's clock
buffer, latch enable, pre_b, wlen, se and wdrv drivers on their own supplies. Figures are
per read at tt with vhl_sel at 0, in pJ, from the energy bench on the commit named. The
domain is the control block, the input latches and both decoders.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - circuit
     - control
     - latches
     - row decoder
     - column decoder
     - domain
     - read
   * - first circuit (CI run of 737a47b)
     - 0.92
     - 0.04
     - 0.23
     - 0.11
     - 1.31
     - 4.60
   * - latch and dummy-row changes above (a0eaaf0)
     - 0.93
     - 0.12
     - 0.24
     - 0.11
     - 1.40
     - 4.71
   * - pre_b, wlen, se and column select drivers smaller, equalizers out (bcd1757)
     - 0.77
     - 0.14
     - 0.24
     - 0.10
     - 1.25
     - 4.49
   * - pre_b, wlen and se drivers and their nand inputs smaller again (bae1e6f, kept)
     - 0.72
     - 0.12
     - 0.23
     - 0.10
     - 1.17
     - 4.44

In the kept circuit the control block splits into 0.17 pJ for the latch enable, 0.16 for
wlen, 0.15 for se, 0.14 for pre_b, 0.05 for the clock buffer and 0.05 for the rest (done
latch, fb NOR, cs and we). The drivers were sized down against the access-time slack,
which cost 0.4 ns at the slowest point: the readwrite bench on bae1e6f reads word 63 in
3.14 ns at ss_cold and in 3.59 ns at ss_cold with 105 C, where it read in 3.19 ns before,
and wlen rises 0.63 ns after clk there (0.47 ns before). The bitline and data-line
equalizers were removed, because the precharge devices alone bring both lines to vdd
within the low phase.

Most of what is left is the load itself: 13 latches with two clocked gates on each enable
and 12 fF of wire, 17 row nands and their wire on wlen, the slices' gates on se, 40
precharge gates on pre_b, and about 21 fF each on the selected wordline and the dummy
wordline. Gating wlen into the upper predecoder would take 16 row gates off wlen, but the
selected predecode line would then switch every read, for an estimated saving near zero,
so it was not tried. Clocking the latches' pfet side from clk and pre_b directly would
remove lat_enb but move the same load onto pre_b and the clk pin. The domain stays over
the 0.8 pJ allotted to it.

Waveform names in the measurement helpers
-----------------------------------------

ngspice writes a saved current i(vsense) as vsense#branch and a saved hierarchical node as
xdut.xcore.wl0, with no v(). The helpers failed on both until wave.tcl looked them up
by those names too. The tclsh case branch_current.dat covers the first.

Integration method and step
---------------------------

The first circuit was signed off with trapezoidal integration at a 100 ps maximum step on
ngspice's Sparse solver. Its delays moved with the step, and against gear at a 20 ps step
(readwrite, column and energy at tt) the column bench's pd margin at vhl_sel 0 read 36 ps
short. A 10 ps gear run gave the same figures as the 20 ps one within 3 ps (column bench
at tt), so gear at 20 ps with no device bypass is the reference.

KLU and device bypass (`.option klu bypass=1`) left every figure of a readwrite run at tt
within 0.5 ps and cut its CPU by 40% and 35% again. Gear at a 500 ps step then ran the
readwrite bench at tt in two thirds of the iterations, but in the column bench at tt the
done latch flipped with fb low during one 230 ps step, se fell before pd, and four reads
counted as misfires; at 250 ps two did, at 200 ps and below none. A long step also misplaced
slow crossings: the pd margin at vhl_sel 0, set by an output drifting at about 0.1 V/ns
through the lower Schmitt trip, read 1461 ps at 200 ps and 1581 ps at 100 ps against
1607 ps in the reference, and 1608 ps at 50 ps. The access time read 1.868 ns at 200 ps,
1.918 ns at 100 ps and 1.929 ns at 70 ps against 1.934 ns.

The benches whose rows are delays or energies now run with gear, KLU and bypass at a
50 ps maximum step (column, energy, sense) or 70 ps (readwrite, where it takes 15%
fewer iterations than 50 ps for 2.7 ps more error), and those whose rows are counts
(checkerboard, zerosplit, startup) at 100 ps. The integration settings are compared with
the reference by `make reference`. In the energy bench at tt, gear at 50 to 100 ps reads
the array share 1.1 to 1.4% below the reference with or without bypass, while the read
energy stays within 0.3%.
