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
The mirror is now pfet_01v8_lvt, W=4 L=1 at first and W=3 L=1 since the energy work
(below).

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
------------------------------------------------------

In a read the data line that should stay high sags by about 0.3 V (readwrite bench at tt,
read of word 63). It is the gate of the output-side pair device in the half whose output
falls, and that half's tail node collapses from its resting level to vss with the output,
coupling through the device's gate-source capacitance. By then the other data line is
below 0.5 V, so the read is not disturbed. PMOS resets on the tail nodes, added at first so
that nothing recharged slowly after pd, were blamed for the sag and removed; the sag is the
same without them. They are back for the current after pd (below).

A point value of a supply current rings
---------------------------------------

The sense supply's current, read at the single instant 3 ns after pd, alternated between
+4 and -4 uA from one time point to the next (column bench at tt), because a voltage
source driving capacitance alone carries the integration method's ringing. The figure is
now the average over the nanosecond around that instant, 0.36 uA at tt.

Current after pd at ff_hot
--------------------------

The sense supply carried 0.81 uA 3 ns after pd at ff, 1.98 V, 105 C, against the
specification's 0.5 uA (column bench), decaying to 0.58 uA at 5 ns. An nfet that lifts
each tail node to its resting level while pd is low gave 0.76 uA (trial copy, column bench
at ff_hot), so it was not adopted.

The split column bench (the column bench with the amplifier, each Schmitt cell, the
detector and the dout latch on supplies of their own, a development copy that is not
committed) located the current 3 ns after pd at ff_hot: 0.44 uA in the amplifier, 0.26 uA
in the detector and 0.08 uA in the Schmitt cells. se falls 0.4 to 0.5 ns after pd, and pd is
precharged high again, which ends the mirror reset. Both tail nodes then float at about
1.33 V and are recharged in subthreshold by the pair device whose gate is on the high
data line, drawing from the output and from the mirror node. That mirror is pulled down to
1.7 V and its lvt diode recharges it (0.76 uA through M13 alone). The detector's share did
not decay at all: it is the leakage of its wide off PMOS devices.

PMOS tail resets, one gated by se and one by the buffered pd, now hold each tail at vdd
from pd until the next se, so no pair device conducts after pd and the mirror keeps the
level its reset gave it. The wide enable and arm drivers of the detector are minimum
width. The current 3 ns after pd is now 0.258 uA at vhl_sel 0 and 0.289 uA at vhl_sel 1
(column bench at ff_hot), with 0.06 uA of it in the detector.

Two variants were measured and dropped (split column bench at ff_hot). Without the mirror
resets the diodes' recovery gave 0.717 uA. Without the tail resets, on the final sizing,
the current was 0.486 uA and a read cost only 12 fJ less.

Read energy
-----------

A read at 50 MHz took 4.60 pJ at tt against the specification's 3.0 pJ (energy bench in
the CI run): 0.61 pJ for the array, 1.31 pJ for the control, decoders and input latches, and
2.68 pJ for the four slices with their write drivers and dout latches. Tripping the Schmitt
buffers earlier, with shorter detect devices and larger copies, saved only 0.07 pC a slice
and brought the pd margin down to 70 ps at ff, 1.98 V, -40 C (slice bench), so it was not
kept.

The split column bench at tt, vhl_sel 0, gave per read: 0.340 pJ for the amplifier,
0.134 pJ for the detector, 0.065 pJ for the selected Schmitt pair and 0.099 pJ for the
dout latch. In the amplifier, both mirror nodes start a read near vdd, so the half that
stays conducting must pull its mirror down by about 1 V with half the tail current before
its output device turns on. Until then the output that should stay high sags to 1.27 V,
the data gate waits for it, and dout comes 1.7 to 1.8 ns after clk. In the detector, pd
rose slowly at se fall because the precharge fought the keeper for about 0.5 ns, which
also drove crowbar current through every gate on pd.

The offset bench's estimate at ss_cold showed the pair in triode at balance
(vds_margin_v -0.13 V, gm_ratio 1.27), because the tail current sets a large source-gate
voltage on the lvt mirror. Halving the tail current lowers that voltage and the gm ratio
more than a narrower mirror raises the mirror term, which is what the sizing below trades.

Every attempt below was run on the split column bench at tt, vhl_sel 0, unless it names
another corner. The figure is the sense supply a read (amplifier, Schmitt cells and
detector), averaged over six reads.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - change
     - figure
     - outcome
   * - first circuit
     - 0.539 pJ, dout 1.7 to 1.8 ns after clk
     - reference
   * - tail resets, mirror W=2, tail L=3, replica sizes scaled to keep every copy ratio
     - 0.420 pJ, dout 2.6 to 2.7 ns, 0.463 uA at ff_hot
     - dropped, about 1.5 ns of access time lost at ss_cold
   * - same without the mirror resets
     - 0.717 uA at ff_hot
     - dropped
   * - mirror W=3, tail L=2, replica sizes of the row above
     - 0.428 pJ, dout 2.1 to 2.2 ns
     - dropped, every threshold moved a third closer to the floor
   * - mirror W=3, tail L=2, replicas rescaled to every first ratio (lower L=3), minimum detector drivers, keeper L=2, data-gate precharge L=0.5
     - 0.486 pJ, pd_low_v 0.164 V at ff_hot
     - dropped, pd held only just under the 0.18 V row
   * - as above with the lower replica at L=2 and the keeper at L=1
     - 0.446 pJ, 0.256 uA at ff_hot
     - step towards the kept sizing
   * - keeper footed on the evaluation device
     - 0.421 pJ, detector 0.140 to 0.118 pJ
     - kept
   * - foot switches W=0.42 (the kept sizing)
     - 0.412 pJ (0.394 pJ at vhl_sel 1), dout 2.2 to 2.3 ns
     - kept
   * - kept sizing without the tail resets
     - 0.397 pJ, 0.486 uA at ff_hot
     - dropped
   * - kept sizing with Schmitt pull-ups of W=0.42
     - 0.414 pJ, pd 0.17 ns later
     - dropped
   * - kept sizing with tail L=3
     - 0.404 pJ, dout 0.55 ns later
     - dropped, the access time would reach the 5.0 ns limit

The kept sizing keeps the order of the thresholds. The mirror copies stay 0.42/1, so with
the mirror at W=3 every copy carries 0.14 of its half's mirror current instead of 0.105,
and the data gate and the upper replica are rescaled by that factor (W=0.56, L=1.5) to keep
their trip below the floor where it was. The lower replica is set at L=2, which trips at
two thirds of its first depth below the floor and still below the upper one. Its pd
margin at ff, 1.98 V, -40 C is 593 ps against 491 ps for the upper pair (column bench).

The kept sizing splits as 0.228 pJ for the amplifier, 0.119 pJ for the detector, 0.064 pJ
for the Schmitt pair and 0.096 pJ for the dout latch (split column bench at tt,
vhl_sel 0). What is left is spread over nodes that every read swings and resets: the
falling output and the conducting mirror (about 60 and 70 fJ), the two tails (about
50 fJ), the buffered pd with the eight gates it drives (about 40 fJ), the detector's pd,
enable and arm nodes (about 20 fJ each), and the amplifier's current while it is on
(about 40 fJ a nanosecond). No sizing tried brings the slice near 0.25 pJ, and the read
energy row stays missed with the figures below.

The access time grew with the smaller tail current, from 3.19 to 4.25 ns at ss_cold
and 105 C and from 1.94 to 2.51 ns at tt (readwrite bench).

Runs of the kept sizing, all on the schematic:

.. list-table::
   :header-rows: 1
   :widths: 44 56

   * - bench and corners
     - result
   * - column, every corner, vhl_sel 0 and 1, and ff_hot at -40 C
     - no read error and no misfire, pd after dout at least 491 ps (ff_hot at -40 C,
       vhl_sel 1), current 3 ns after pd at most 0.289 uA (ff_hot, vhl_sel 1), pd held at
       most 0.064 V
   * - column, ss_cold, 30 seeds at each vhl_sel
     - no read error, pd after dout at least 1093 ps (vhl_sel 0, seed 15) and 884 ps
       (vhl_sel 1, seed 9)
   * - zerosplit, every corner, vhl_sel 0 and 1
     - no pd fall and no dout change, lowest output 0.524 V (ss_cold)
   * - zerosplit, ss_cold, 30 seeds at each vhl_sel
     - no pd fall and no dout change, lowest output 0.514 V
   * - offset, every corner, 50 seeds
     - sigma at most 10.02 mV (ss_cold)
   * - readwrite, tt, ss_cold and fs_cold at -40 and 105 C, vhl_sel 0
     - no error, access time at most 4.25 ns (ss_cold at 105 C), 3.64 ns at fs_cold and
       105 C

The dout latch draws 0.096 pJ a read (split column bench at tt, vhl_sel 0), of which the
output stage into 20 fF takes about 60 fJ with its driver. A longer nfet (L=0.5) in the
inverters behind the data gates changed nothing (0.094 pJ) and delayed dout by 0.1 ns.
Minimum-width PMOS in those inverters and in the set-reset latch gave 0.087 pJ with dout
no later. That saves 9 fJ a bit and was not taken into this sizing, because the
mismatch runs of the column were already under way on the committed cells.

The energy bench at tt now gives 4.08 pJ a read at vhl_sel 0: 0.61 pJ for the array,
1.33 pJ for the control, decoders and latches, and 2.14 pJ for the slices with their write
drivers and dout latches. At vhl_sel 1 it gives 4.02 pJ, 2.08 pJ of it for the slices.
The sense bench at tt gives 0.376 pJ a read for the amplifier
and detector at vhl_sel 0 and 0.361 pJ at vhl_sel 1. Its baseline, the same amplifier held
on through the clock-high half, fell to 0.381 pJ with the halved tail current, so the
ratio rose from 71.1% in the CI run of the first sizing to 98.6%.

Sense deck lost its first run's figures
---------------------------------------

The sense bench runs once at each vhl_sel value in one deck. Its first version kept the
first run's energies as vectors, and the second run's new plot hid them, so the deck
failed with 'no such variable' (sense bench at tt). An ngspice if on a bare vector and on
a string comparison also took the wrong branch. The figures now cross between runs as
shell variables, and every test is a numeric comparison.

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
equalizers were removed at first, because the precharge devices alone bring both lines to
vdd within the low phase. They were put back, since the specification's array has PMOS
precharge and equalize, and a split left on a pair after a write reaches the amplifier as
offset; their 20 minimum gates are back on pre_b.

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
50 ps maximum step (energy, sense) or 70 ps (readwrite, where it takes 15% fewer
iterations than 50 ps for 2.7 ps more error, and column), and those whose rows are counts
at 100 ps (startup, hold) or 200 ps (zerosplit, checkerboard). The integration settings
are compared with the reference by `make reference`. In the energy bench at tt, gear at
50 to 100 ps reads the array share 1.1 to 1.4% below the reference with or without bypass,
while the read energy stays within 0.3%.

The column bench at tt (circuit of 741b1b6) lies as close to the reference at 70 ps as at
50 ps: pd margin +1.2 ps against -5.7 ps, write guard -1.5 ps against -0.5 ps, and the
current after pd -0.8% against +1.5%, in 17% fewer iterations. Over the other corners its pd
margins moved by -21 to +15 ps from 50 to 70 ps, against at least 1,600 ps of margin. At
100 ps the pd margin read 18 ps long and the current after pd 6% low, so 70 ps was kept.

The checkerboard runs at a 200 ps step. At tt it read every word right at 100 and at 200 ps,
and the longer step took 21% fewer iterations and 29% less analysis time (818 s against
584 s, the two runs side by side). Its dout crossings moved by at most 224 ps, while the
checker samples dout 0.2 ns before the next edge, about 15 ns after dout settles at the
slowest corner. At 300 ps it still read every word right in 11% fewer iterations, but at
400 ps it read two bits of word 61 wrong in the inverse section, so the step stays at
200 ps.

The zerosplit bench runs at 200 ps. At every corner and both vhl_sel values it counted no pd
fall and no dout change at 100 and at 200 ps, with the lowest output within 7 mV, in 19%
fewer iterations. The startup bench stays at 100 ps: at 200 ps its counts agreed, but the
idle current that it prints for the datasheet moved by up to a third, and its access time
by 0.19 ns.

Drawn slice slower than its schematic
-------------------------------------

The first drawn slice passed DRC and LVS, but on the bench of the slice's own configuration
its amplifier resolved in 1.18 ns at tt against 0.22 ns for the schematic, and pd did not
fall within 8 ns (`signoff sim signoff/slice.toml slice --corner tt`). Each row then had its
own channel above it. The extraction put about 23 fF on each amplifier output and mirror
node against the 2 fF that the schematic estimates, 6.3 fF of it coupling between sa_out
and mirror, whose trunks ran side by side over the Schmitt rows. The lower Schmitt buffer's
x node, loaded by its own wiring, was still falling at 8 ns. On a later cut (1.12 ns at tt,
vhl_sel at 1), ngspice runs of the same deck with the slice's parasitic capacitors deleted
gave 0.28 ns, with only those on sa_out and sa_outb deleted 0.64 ns, and with only those on
se (41 fF) deleted 0.76 ns. The outputs fall on the tail current alone, so their wiring sets
most of the delay.

Three changes brought the delay down. Each P row now faces an N row across one shared
channel, in which nets reached only from the upper row stack down from it, so most
intra-cell nets lost their trunks. Stubs and tracks are 0.14 um wide between their via pads
instead of 0.26 and 0.32 um. The amplifier nodes and pd run in met4, and every trunk avoids
the slots next to others. Two other trials were dropped. Placing the five met4 trunks at
fixed slots 3 to 4 apart cut their coupling but lengthened the tracks (1.25 to 1.39 ns at
ss_cold), and keeping the tracks beside the amplifier nodes, pd and the Schmitt x nodes
empty cost more in channel height than it saved once the tracks were thin (1.07 to 1.10 ns
at ss_cold with it, 1.01 to 1.04 ns without). The slice is now 102 um tall, with 17 fF on sa_out, 14 fF on mirror,
20 fF on pd and 26 fF on se, and pd falls at every corner. A full run
(`signoff run signoff/slice.toml`) gives these figures on the extracted slice, beside the
schematic's from `signoff sim` with --schematic:

=======  ========  ==========  ==========  ===========  ===========
corner   vhl_sel   resolve,    resolve,    detector,    detector,
                   extracted   schematic   extracted    schematic
                   (ns)        (ns)        (ns)         (ns)
=======  ========  ==========  ==========  ===========  ===========
tt       0         0.85        0.22        5.03         2.65
tt       1         0.88        0.22        3.89         1.86
ss_cold  0         1.01        0.20        6.43         3.14
ss_cold  1         1.04        0.20        5.08         2.25
ff_hot   0         0.81        0.23        4.27         2.38
ff_hot   1         0.83        0.23        3.20         1.62
=======  ========  ==========  ==========  ===========  ===========

The resolve row (at most 1.10 ns, the amplifier's share of the access time at ss_cold) is
met with 60 ps to spare at ss_cold. The detector takes twice its schematic time, and the
amplifier four to five times, because a slice 16 um wide that carries four threshold cells
puts its outputs on wires some 60 um long. The schematic's 2 fF output estimate cannot be
met by layout alone, so the macro benches need the extracted slice before the access-time
and pd-margin figures are taken as final.

Drawn slice on the halved tail current
--------------------------------------

The slice was redrawn for the circuit with the halved tail current, the tail resets and
the keeper on the evaluation foot. Its wiring is a route table in the layout script, which
gives each trunk its slot and layer and each channel its tracks. The script only checks
that no two stubs cross and that nets sharing a track keep apart.

From the top, the slice holds the two column-mux tiers, the upper and lower Schmitt cells
of the sa_out half, the first amplifier half, a tier with the output and tail resets over
the four replica devices (M4 of each Schmitt cell), the second half, the Schmitt cells of
the sa_outb half and the detector. sa_out and sa_outb therefore reach only the two
amplifier tiers and the tier between them, and each mirror reaches only its own half and
the two Schmitt cells that copy it. The inner fingers of each pair and mirror are drawn
mirrored, so the two drains of each output sit together and the tail terminals come in
pairs, and the tail device is turned to face them. Gates of 0.5 um and longer have 0.3 um
diffusion ends instead of 0.5 um. The amplifier outputs and mirrors run in met4 three
slots apart, with no met3 trunk under them.

The table gives each net's capacitance in fF, its ground and coupling capacitors added,
from `signoff extract signoff/slice.toml slice`. The first column is the first drawn slice
(previous section), the second the new circuit in the old floor plan (4fd73cb), the third
the kept layout (ab8a53e).

=========  =====  =======  =====
net        first  4fd73cb  kept
=========  =====  =======  =====
sa_out     17     20.2     9.3
sa_outb           21.8     9.9
mirror     14     12.7     11.2
mirrorb           11.7     10.4
se         26     30.6     22.8
pd         20     20.2     19.0
tail_a            7.2      5.8
tail_b            7.1      7.0
=========  =====  =======  =====

Resolve row missed on the drawn slice
-------------------------------------

On the kept layout the slice bench misses the resolve row (at most 1.10 ns) at every corner,
by 0.65 ns at ss_cold (`signoff run -j 3 signoff/slice.toml`, which passes DRC, LVS, pex and
the layout fault). The schematic figures come from `signoff sim signoff/slice.toml slice
--schematic`.

=======  ========  ==========  ==========  ===========  ===========
corner   vhl_sel   resolve,    resolve,    detector,    detector,
                   extracted   schematic   extracted    schematic
                   (ns)        (ns)        (ns)         (ns)
=======  ========  ==========  ==========  ===========  ===========
tt       0         1.44        0.54        4.95         2.31
tt       1         1.41        0.54        4.47         2.09
ss_cold  0         1.75        0.59        6.53         2.80
ss_cold  1         1.73        0.59        5.88         2.57
ff_hot   0         1.31        0.50        4.14         2.03
ff_hot   1         1.28        0.50        3.72         1.81
=======  ========  ==========  ==========  ===========  ===========

Each tail is held at vdd until se rises, and then only the tail device's current, now half
the first one, pulls it down to where the pair conducts. ngspice runs of the slice bench's
deck at ss_cold and vhl_sel 0, with some of the extracted capacitors deleted, located the
delay: 0.65 ns with none left, 1.27 ns without those on sa_out and sa_outb, 1.36 ns without
those on se, 1.38 ns without those on the tails, and 1.72 ns without those on the mirrors,
against 1.75 ns with all. The floor plan above brought the figure at ss_cold down from
2.20 ns (vhl_sel 1) on an uncommitted cut that kept the replicas in their Schmitt tiers.
No wiring tried in a slice 16 um wide that stacks four threshold cells and the detector
brings the outputs, tails and se near the schematic's loads, so the row stays missed.

The replica devices next to the amplifier cost the detector time. Their drains (y) now run
to the Schmitt tiers with 5.5 to 8.2 fF each, and deleting the capacitors on x and y alone
took the detector delay at ss_cold and vhl_sel 0 from 6.56 to 4.66 ns (2946302, the same
floor plan).

Macro benches on the drawn slice
--------------------------------

signoff/rutsa.toml lists the slice as a cell with its layout, so every bench simulates the
extracted slice in place of its leaf cells, and the slice's wire estimates are gone from
spice/slice.spice. The run folders' cells.spice hold the slice as extracted by Magic.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - run
     - extracted slice
     - schematic
   * - column, tt, 27 C, vhl_sel 1
     - no error, pd after dout 3279 ps, 10.40 uA 3 ns after pd, write guard 587 ps
     - no error, pd after dout 891 ps, 0.067 uA, write guard 587 ps
   * - column, ss_cold, -40 C, vhl_sel 1
     - no error, pd after dout 4281 ps, 37.03 uA 3 ns after pd, write guard 1003 ps
     - no error, pd after dout 1004 ps, 0.070 uA, write guard 1001 ps
   * - readwrite, ss_cold, 105 C, vhl_sel 0
     - no error, access time 7.65 ns (split 1.22 ns, sa 5.89 ns, dout 7.30 ns after clk)
     - no error, access time 4.77 ns (split 1.07 ns, sa 2.96 ns, dout 4.63 ns after clk)

The column runs are `signoff sim signoff/rutsa.toml column --corner tt --samples 0 --at
vhl_sel=1 --at temp=27` and the same at ss_cold with temp=-40, with --schematic for the
right column, and the readwrite runs take `--at temp=105 --at vhl_sel=0` at ss_cold. The
access time misses the 5.0 ns row. The current after pd misses the 0.5 uA row because pd
now falls about 6.9 ns after clk at tt (3.4 ns on the schematic), so the nanosecond around
3 ns after pd covers the clock fall and the precharge behind it. Both follow from the
resolve and detector delays above.

The slice was redrawn for the W=4 mirror over the L=1 tail (b20377e). Each mirror now takes
the channel track next to the row that holds most of its stubs, and the upper rows of the two
amplifier channels are shifted to keep the pair terminals in line with the mirror terminals.
`signoff extract signoff/slice.toml slice` gives 9.3 fF on sa_out, 9.6 on sa_outb, 10.7 on
mirror, 10.1 on mirrorb, 22.4 on se, 5.8 on tail_a and 6.9 on tail_b, and `signoff run -j 2
signoff/slice.toml` passes DRC, LVS, pex, the layout fault and the resolve row, with resolve
at 0.85, 1.04 and 0.77 ns and the detector at 4.04, 5.41 and 3.33 ns at tt, ss_cold and
ff_hot (vhl_sel 0).

pd_latched_low read the wrong extreme
-------------------------------------

The column checker took pd's lowest level between its fall and se's fall, so the row
pd_latched_low could not fail: a column waveform at fs, 1.98 V, 105 C with pd lifted to
0.9 V through every latched interval still read 0.044 V (a reviewer's doctored copy of a
column run). The checker now takes pd's highest level from 100 ps after pd settles below
10% of vdd (or 200 ps after its fall, where it never settles) until se starts to fall, and
the tclsh cases column_pd_lifted and column_pd_lifted_swapped cover it. On the drawn slice
at ff_hot the corrected figure is 0.52 V at vhl_sel 1, because pd, with about 19 fF of
drawn wire, is still falling when se starts to fall (column bench at ff_hot).

Halved tail current against the drawn wiring
--------------------------------------------

The energy work halved the amplifier's tail current (tail L=2, mirror W=3), which read word
63 in 4.76 ns at ss_cold and 105 C on the schematic with the smaller control drivers, and in
7.65 ns on the extracted slice, whose outputs, mirrors, tails and se carry 6 to 23 fF of
wire (readwrite bench). Three amplifier sizings were run on the schematic at ss_cold, for
the access time at 105 C (readwrite) and the offset sigma over 50 seeds at ss_cold (offset
bench):

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - amplifier
     - access (ns)
     - offset (mV)
     - kept
   * - mirror W=3, tail L=1, replicas of the energy work
     - 3.50
     - 11.99
     - no, no offset margin
   * - mirror W=3, tail L=1.5, replicas of the energy work
     - 4.13
     - 10.79
     - no
   * - mirror W=4, tail L=1, first replicas (L=2 and 4)
     - 3.86
     - 10.28
     - no, the L=4 replicas do not fit the slice's replica row

The amplifier is now the first one (mirror W=4, tail L=1) with the replicas of the energy
work (data gate W=0.56, upper L=1.5, lower L=2) and its tail resets, and the se driver is
back at its first size, because se carries 22 fF of drawn wire in each slice. With these
replicas the copies carry a smaller share of the tail current than they were sized for,
so they trip nearer the floor. On the schematic the zerosplit bench at ss_cold showed no pd
fall and no dout change over 30 seeds at both vhl_sel values (lowest output 0.404 V), the
column bench had no read error and no misfire at any corner, with pd at least 388 ps after
dout (ff_hot at -40 C, vhl_sel 1) and at least 668 ps over 30 seeds at ss_cold, and the
offset sigma was 10.28 mV at ss_cold and 10.05 mV at sf_hot. On the extracted slice word 63
reads in 4.95 ns at ss_cold and 105 C and 3.01 ns at tt (readwrite bench), and a read at tt
costs 7.61 pJ (energy bench), 4.43 pJ of it in the four slices, against 3.93 pJ for the
halved tail on the schematic slice, because pd falls late and the amplifier stays on.

CPU of the sign-off run
-----------------------

The first CI run of the drawn slice (make test on a clean clone of aae0746, eight cores,
six runs at once, with up to three development runs beside it) took 269 CPU-minutes, 253 of them in ngspice analyses: 115 in the five
checkerboard runs (1338 to 1418 s each), 74 in the 21 readwrite runs, 30 in the 73 column
runs, 16 in the 70 zerosplit runs and 19 in the rest. The extracted slice adds nodes, and
the checkerboard's 137.5 cycles cost about 10 s of CPU each. The benches whose only row is
a count of read errors (checkerboard, startup, hold) now run at a relative tolerance of
3e-3, which took 16% of the iterations off a readwrite run at tt with no error (trial deck,
100 ps step), and the checkerboard's pins change once a cycle, since the hold bench now
judges the pins just after the edge.

The CI run of e4b13d9 took 242.6 CPU-minutes, part of it with the reference and crossing
runs on the machine as well. A run's CPU time depends on how many runs share the machine.
Six identical readwrite runs at tt started together took 145 to 175 s of analysis each
(163 s on average), and two started together 126 and 131 s, with the same 20216 iterations
(development runs on the circuit of 741b1b6, nothing else running). The readwrite runs of
the e4b13d9 CI run took 183 to 285 s. The extracted slice costs about a quarter of the CPU
of an iteration: the same readwrite run at tt on the schematic slice took 131 s for 19846
iterations, against 165 s for 20216 on the extracted one, each with about five other runs
on the machine.

The CI run of 8badf40, with the checkerboard at 200 ps and six runs at once on eight cores,
took 185.4 CPU-minutes. With the column bench at 70 ps, the zerosplit bench at 200 ps and
at most two runs at once, the CI run of ab1e100 took 161.8 CPU-minutes, and the same
readwrite runs took 4% less analysis time than with six at once (54.8 against
57.0 CPU-minutes for the 21 runs).

The CI run of 48d140a, with the model bench, the self-test's flow and benches, the energy
bench's two writes and the heavier column fixture, took 182.2 CPU-minutes with nothing else
on the machine, over the 180 that CI may take. The model bench took 69 to 79 s of analysis
a corner, and the column and zerosplit benches 2.7 CPU-minutes more than in the run of
ab1e100. The CI run of b8d69f2, with a release run of three at once and the idle, noise and
sweep runs beside it, took 182.5. Two cuts were tried at tt, 27 C and vhl_sel 0 against the
reference runs of `make reference` (gear, 20 ps, no bypass) and not taken: a relative
tolerance of 3e-3 ran a readwrite run in 136 s of analysis, against 150 and 171 s for the
same point in the two CI runs, but moved tacc_ns to 3.0498 ns against 3.0344 ns in the
reference and 3.0266 ns at the sign-off settings. It ran a column run in 12.0 s against
15.0 s, but moved pd_margin_ps to 3032 ps against 3056 ps in a reference run of the same
fixture. The trial runs shared the machine with other runs.
A reference run of readwrite at ss_cold and 105 C stopped with a time step too small, so the
access row at its slowest point has no fine-step comparison. The checkerboard at a 300 ps
step read no bit wrong at every corner on commit c61e34f but took 682 to 710 s of analysis a
run, five runs at once, against 609 to 673 s at 200 ps in the CI run, so its step is not
what sets its CPU. The overrun stands on signoff/pending.

Mirror held at its working level, not built
-------------------------------------------

A change of the amplifier's topology was proposed during the energy work and not built,
because such a change is reviewed first. A PMOS switch, driven from se and the inverse of
pd, would sit between vdd and the sources of each half's mirror pair, and the mirror resets
M25 and M26 would go. After pd the tail resets turn the pair off and the open switch keeps
the diode from recharging, so each mirror keeps its working level for the next read. That
would save the mirror swing of every read (about 70 fJ a slice on the schematic) and the
sag of the high output that delays dout. The risks are an offset at the start of a read
that depends on the previous data, since the half that collapsed ends near vdd - abs(Vtp),
a drift of the held level over a long idle time, and the headroom that the switch takes
from the pair at ss_cold and sf_hot.

pd on the drawn wiring
----------------------

On the drawn slice pd_latched_low read 0.52 V at ff_hot. pd was not lifted by a weak
keeper. It was still falling when se started to fall, because the done path ends se about
0.3 ns after the last pd and the minimum evaluation devices pulled pd and its 19 fF of drawn
wire down in about 0.6 ns. The evaluation devices M32 and M33 of the detector are now 1.26
um wide, and the pd buffer in the amplifier cell drives its 20 fF of drawn pd_buf wire with
a 1.26 um pair behind a 0.84 um pull-up. pd_latched_low is then at most 0.082 V over every
corner and both vhl_sel values, and the detector delay at tt falls from 4.04 to 3.86 ns at
vhl_sel 0 and from 3.64 to 3.46 ns at vhl_sel 1 (`signoff run signoff/slice.toml`, column
bench at every corner).

The rest of the detector delay is set by the selected threshold cell. In the slice bench
at tt, vhl_sel 0, the output falls through half the supply 0.85 ns after the split, x of
the lower cell crosses 0.9 V 2.1 ns later, and the Schmitt stage trips near 0.4 V another
1.3 ns after that. x starts the read at 1.93 V, lifted by 1.0 fF of drawn coupling from
lo_en when its pull-up turns off, and all of its charge leaves through M3 and the replica
into the falling output, which the tail current alone pulls down. These trials on the
extracted netlist of the slice bench at tt moved the detector delay by little:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - change in the four threshold cells
     - detector delay (ns), vhl_sel 0
   * - none
     - 4.04
   * - replica and copy twice as wide
     - 3.86
   * - replica five times as wide
     - 4.15, the output is held up by the replica's current
   * - enable device M3 three times as wide
     - 4.10
   * - feedback device M9 at L=1
     - 3.80
   * - M9 at L=1, pull-ups M5 and M6 at W=1.68
     - 3.69
   * - inverter and feedback devices at L=1
     - 4.40

On the kept evaluation sizing, M9 at L=0.5 together with fire pull-ups of W=0.84 brought
pd 0.19 to 0.53 ns earlier over the corners (0.53 ns at ss, 1.62 V, 105 C, vhl_sel 0), but
raised the current 3 ns after pd at ff_hot from 0.74 to 0.96 uA (extracted column runs).
None of these was kept. Each gains at most 0.35 ns on its own, and each moves the Schmitt
trip or the replica's share of the output current, which the zero-split and mismatch runs
would have to clear again.

The sense supply 3 ns after pd is still 0.77 uA at ff_hot and vhl_sel 1 (0.74 uA at
vhl_sel 0) on the kept sizing, against 0.82 uA before it (column bench). Nearly all of it
flows through the output resets into the y nodes of the threshold cells. In every read the
y node of each cell whose output falls follows that output down through the replica,
whether its pair is enabled or not. Once se falls, the replica alone recharges y, as a
source follower that approaches its final level in weak inversion, and each y carries 5.5
to 9 fF of drawn wire. In a development copy of the extracted column run at ff_hot, four
PMOS resets on y gated by se gave 0.33 uA with pd 230 ps later after dout. A fresh
reviewer ran that change at every corner (column and zerosplit benches, on copies of the
extracted runs). y then starts each read at vdd, and the replica must pull it down before
x can move, so pd falls 0.19 to 0.74 ns later. At ss, 1.62 V, 105 C and vhl_sel 0, where
pd already falls only about 70 ps before the clock, it then fell after the clock as a runt.
Resets on the two lower cells alone gave 0.34 and 0.36 uA at ff_hot (vhl_sel 0 and 1) with
pd 54 to 125 ps later there, and were not run at the slow corners. No reset was built, and
the current after pd stays listed with 0.74 uA at vhl_sel 0, the row's point.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - attempt on the drawn slice (column bench at ff_hot)
     - sense supply 3 ns after pd (uA), vhl_sel 0 and 1
   * - first drawn slice with the full tail current
     - 0.82 and 0.85
   * - wider evaluation devices and pd buffer (kept)
     - 0.74 and 0.77
   * - PMOS resets on the four y nodes, gated by se (development copy, not built)
     - 0.32 and 0.33, pd too late at ss, 1.62 V, 105 C

Drawn leaf schematics
---------------------

The amplifier, the two threshold cells, the detector, the column mux and the dout latch are
drawn xschem schematics and are their own sources, so their device tables are gone. Each
drawing keeps the table's device names, models, sizes, junction attributes, pin order and
net names, with the supplies at the top and bottom, the inputs on the left and each
device's reason as a note beside it. The detector and the dout latch give each of their two
rows its own pair of rails, and the column mux gives its csel inverter its own. A body is
strapped to its source where the two share a net and labelled otherwise, and nets that reach
many gates (se, pd_buf, en, arm, q and q_b) are joined by labels. The data gates of the dout latch take sa_out and
sa_outb by label, so the planted data-gate fault swaps those four labels.

Before the tables were deleted, each drawing was netlisted by the build's rule (`make
build/netlist/NAME.spice`) and compared with the netlist of its typed-out schematic in three
ways. The two netlists differed only in the sch_path comment line. Their device lines,
joined across continuation lines and sorted, were identical with every net and parameter.
`netgen -batch lvs` with the kit's sky130A_setup.tcl reported that the circuits match
uniquely.

=============  =======  ===============  ==================  ==================
cell           devices  netlist          sorted device       netgen
                        (sch_path left   lines
                        out)
=============  =======  ===============  ==================  ==================
colmux         6        identical        identical           match uniquely
sense_amp      26       identical        identical           match uniquely
schmitt_upper  14       identical        identical           match uniquely
schmitt_lower  14       identical        identical           match uniquely
detector       39       identical        identical           match uniquely
dout_latch     22       identical        identical           match uniquely
=============  =======  ===============  ==================  ==================

No file in tcl/, layout/, tests/ or the Makefile read these tables, and `make schematics`
still types out the other leaf cells from theirs. On the drawn cells `make build` and
`tclsh tests/all.tcl` (57 passed) pass, and `signoff run -j 1 signoff/slice.toml` passes
DRC, LVS, pex, the layout fault and the resolve row (1.051 ns at ss_cold, vhl_sel 0, the
largest of six values from 0.771 ns).

Power-on self-test and its flow
-------------------------------

The self-test (rtl/post.sv) drives the macro's pins from reset until post_done rises.
rst_n clears it at once and is released through two flip-flops on clk. The test then
writes the checkerboard to all 64 words and reads it back, and writes and reads the
inverse, one access a cycle with vhl_sel at 1. A command leaves the self-test's registers
at one rising edge, the macro captures it at the next, and dout is compared at the edge
after that, so every read has a whole cycle. On any error the whole test is repeated with
vhl_sel at 0, and post_fail rises if that test fails too. vhl_sel is then held, and the
user's csb, web, addr and din reach the macro through a multiplexer. The test takes about
260 cycles after reset is released, or 518 with the fall-back (10.4 us at 50 MHz).

The model leaves a dout bit unknown until its first good read, so a bit whose reads all
fail stays unknown. The compare is written so that an unknown result counts as an error.
On silicon such a bit keeps its power-up level, which the checkerboard contradicts in every
other word, so the test catches it there too.

The bench (benches/post_tb.sv) runs the self-test around the real-number model in the cases
below. A detector delay of 0.5 ns is below t_out plus t_valid (0.83 ns at the model's tt
figures), so each read through that detector fails and leaves its dout bit as it was. The
bench checks every command of the test against the expected order and drives random values
on the user's ports while the test runs. Where the test passes, it then writes and reads all
64 words through the handed-over ports. The reset test (benches/post_reset_tb.sv) samples
all 15 output bits before the first clock edge, in reset with the clock running, after the
release with the user's ports and dout unknown, and after a second reset in the middle of
the test.

.. list-table::
   :header-rows: 1
   :widths: 20 44 18 18

   * - case
     - detector delays set to 0.5 ns in the model
     - vhl_sel expected
     - post_fail expected
   * - good
     - none
     - 1
     - 0
   * - upper
     - upper pair, every bit
     - 0
     - 0
   * - upper_bit0 to upper_bit3
     - upper pair, one bit each
     - 0
     - 0
   * - lower
     - lower pair, every bit
     - 1
     - 0
   * - both
     - both pairs, every bit
     - 0
     - 1
   * - both_split
     - upper pair on bit 1, lower pair on bit 2
     - 0
     - 1

flow/run.tcl runs the kit's stock OpenROAD flow for sky130hd in the run's folder with
flow/config.mk and flow/post.sdc. Yosys reads post.sv through its slang front end and maps
it without ABC to 84 cells, 21 of them flip-flops. The flow repairs timing at a slow corner
(ss_n40C_1v60) and a fast one (ff_100C_1v95) with a hold margin of 0.1 ns, and the routed
block holds 165 instances, 35 of them repair buffers, on a die of 3498 um2. Each corner is
then timed alone by flow/timing.tcl on the final database with the flow's SPEF, a
propagated clock and the constraints' derate of 0.95 early and 1.05 late. The flow extracts
one SPEF with the platform's single set of extraction rules, so both corners see the same
wire parasitics. The violations are the router's last count, which must agree with the
entries of its DRC report, the antenna nets and pins of the last check after routing, and
the nets of two or more pins that have no wire in the final database.

The two Liberty corners were chosen on the block routed at commit fc4f5bc, whose fast
corner was then ff_n40C_1v95. There the hold slack was 0.096 ns at ff_100C_1v95 against
0.104 ns at ff_n40C_1v95, and the setup slack 12.648 ns at ss_n40C_1v60 against 13.000 ns
at ss_100C_1v60.

.. list-table::
   :header-rows: 1
   :widths: 40 45 15

   * - run (commit 4e37ae5)
     - figures
     - CPU
   * - ``signoff sim signoff/rutsa.toml post --corner tt``
     - 0 failed checks of 4589, 0 output bits unknown over 631 samples
     - 1.1 s
   * - ``signoff sim signoff/rutsa.toml flow --corner tt``
     - 0 violations, setup slack 12.666 ns (slow) and 14.338 ns (fast), hold slack 0.161 ns
       (slow) and 0.126 ns (fast)
     - 2.1 min
   * - the post bench on a copy with tests/faults/post_compare_width.patch applied
     - 67 failed checks, all in case upper_bit3, where vhl_sel stays at 1
     - 1.4 s

The good and lower cases of the bench also pass on the routed netlist of that flow run
(6_final.v with the kit's Verilog cell models, in Icarus, outside CI). The failing cases do
not finish there, because the cell models carry the model's unknown dout into the error
flip-flop and the state, so they run on the RTL only.

The reset test first reported all 15 outputs unknown. rst_n was low from time zero, and
the simulator sees no falling edge there, so the asynchronous clear never ran. The test now
starts rst_n unknown and drives it low at 1 ns, as a reset source does once the supply is
up, and the outputs are known from then on. The first post.sv built the checkerboard word
in a function called from the port multiplexer, for which Icarus printed a "sorry" about
constant selects in always_comb and went on. The word is now a continuous assignment, and
tcl/icarus.tcl fails any compile that prints "sorry".

Real-number model
-----------------

model/rutsa.sv times every read from block delays taken at the same corner::

    t_acc = t_dec + c_bl * split / i_cell + t_resolve + t_out

pd falls at t_dec + c_bl * split / i_cell + t_resolve + t_det, where t_det is the detector
delay of the pair that vhl_sel selects, and each bit can be given its own detector delay. A
bit whose pd falls before its dout is valid (t_det < t_out + t_valid) keeps its previous
value. The command bench `model` (tcl/model.tcl) measures the parameters in the block runs
below, simulates the transistor macro, runs the model in Icarus with the measured figures as
plusargs and prints model.error_pct. The block runs that hold the slice use the extracted
slice that signoff supplies.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - parameter
     - block run
     - definition
   * - t_dec_ns
     - benches/model/decode.sp
     - clk pin to wl15 at half the supply, on a read of word 63 after word 0, in the input,
       control and decoder fixture of the setup and hold search
   * - i_cell_ua
     - benches/model/cell.sp
     - mean current of one cell reading a 0 into a precharged column, from the wordline at
       half the supply until the bitline is 100 mV down
   * - c_bl_ff
     - benches/model/bitline.sp
     - charge through the reading cell of row 15 while dl falls from vdd - 20 mV to
       vdd - 120 mV, over 100 mV, with the column mux of the extracted slice, the write driver
       and the dout latch on the data lines
   * - split_mv
     - none
     - 100 mV, the split at which the slice bench starts its resolve delay
   * - t_resolve_ns, t_out_ns, t_valid_ns, t_det_lower_ns
     - benches/model/slice.sp, vhl_sel 0
     - split of 100 mV to the falling output at half the supply, that output to dout at half
       the supply into 20 fF, dout from half the supply to within 10% of its final level,
       and the output to pd at half the supply
   * - t_det_upper_ns
     - benches/model/slice.sp, vhl_sel 1
     - output to pd at half the supply

The slice runs read a 0 and a 1 at vhl_sel 0, and the model takes the read whose resolve and
output delays add up to more, since the access row is judged on the worst edge. At every
corner that is the read of a 1, whose dout rises. The vhl_sel 1 run repeats that read. The
transistor figure comes from the readwrite deck, with se saved as well, and its read checker
on benches/model/macro.seq, which writes word 63 with 0, 15 and 0 again and reads it after
each write, so that every dout bit rises and falls once in a read that follows a read of the
complement. The short run agrees with the full readwrite bench on the same circuit:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - corner
     - short run, tacc_ns (ns)
     - full readwrite bench, tacc_ns (ns)
   * - tt, 27 C
     - 3.0286
     - 3.0266
   * - ss_cold, -40 C
     - 4.3401
     - 4.3400

The full figures are the readwrite runs ``tt`` and ``ss_cold_temp_-40`` of the CI run of commit
d2092b7, and the short ones the model bench's runs below. The circuit did not change between
the two commits.

Agreement at each corner, at its own temperature, from `signoff sim signoff/rutsa.toml model
--corner C --samples 0` on commit 4451778. The bitline column is c_bl * split / i_cell, and
each transistor stage is read from the macro run's read of 15 after 0 (dout3 rising).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - t_dec, wl15 (ns)
     - bitline, wl15 to split (ns)
     - t_resolve, split to output (ns)
     - t_out, output to dout3 (ns)
     - tacc, model and transistors (ns)
     - error (%)
   * - tt
     - 0.662, 0.632
     - 0.081, 0.185
     - 1.167, 1.224
     - 0.954, 0.987
     - 2.864, 3.029
     - 5.4
   * - ss_cold
     - 1.037, 0.963
     - 0.144, 0.325
     - 1.458, 1.512
     - 1.421, 1.540
     - 4.059, 4.340
     - 6.5
   * - ff_hot
     - 0.519, 0.499
     - 0.054, 0.114
     - 1.074, 1.121
     - 0.691, 0.723
     - 2.337, 2.457
     - 4.9
   * - fs_cold
     - 0.832, 0.796
     - 0.103, 0.279
     - 1.300, 1.359
     - 1.239, 1.294
     - 3.472, 3.728
     - 6.9
   * - sf_hot
     - 0.581, 0.560
     - 0.062, 0.136
     - 1.136, 1.188
     - 0.821, 0.844
     - 2.600, 2.732
     - 4.8

The model reads 4.8 to 6.9% short at every corner. Most of it is the bitline term. In the
macro the column select of word 63 reaches half the supply about 60 ps after wl15 at tt and
takes about 0.35 ns to rise, and the data line starts the read 25 to 40 mV above vdd from the
coupling of those edges, so the data line reaches the split more than twice as late as the
cell current alone predicts. The equation has no term for either. The model's pd falls 0.21 ns before the macro's pd3 of the same read at tt
(6.19 against 6.39 ns at vhl_sel 0).

The bench took 98 to 115 s of CPU a corner (user and system time of signoff sim, two corners
at once), 75 to 90 s of it in ngspice analyses, of which the macro run took 63 to 73 s.

Slice bench enabled the amplifier too early for the model
----------------------------------------------------------

The first model bench took the resolve, detector and output delays from the slice bench
itself. There se rises through a buf_2 together with the wordline and carries one slice. In
the macro se comes from the control's driver with four slices on it, so at tt it reaches
half the supply 0.22 ns after wl15 with a rise of about 0.7 ns from 10 to 90%, and the
amplifier output waits for it. The slice bench gave 0.81 ns of resolve at tt against
1.22 ns between the split and the falling output in the macro. With the other parameters
of the tt run below, its figures give a model access time of 2.52 ns against 3.03 ns, 17%
short.

benches/model/slice.sp now raises the wordline, the column select and se from the control,
the column decoder and the row driver, driven from the clk pin by a kit clock buffer, and
carries three more extracted slices on se, the column selects and vhl_sel, with their lines
at vdd. Trials on development copies of that deck at tt, with a read of a 1: the slice
bench's sharp se moved 0.22 ns later gave 1.07 ns of resolve, and without the three extra
slices se reached half the supply 0.2 ns earlier and resolve fell to 0.83 ns. The kept deck
gives 1.167 ns. Replacing the three slices by 107 fF on se, three times the se charge of one
slice over the supply, gave 1.23 ns, and the split came 53 ps earlier because the column
selects lost the other slices' load as well, so the slices were kept.

benches/slice.sp and its resolve row in signoff/slice.toml are unchanged. The column bench
had the same early se for a reason of its own, which the next section corrects.

Model sweep and the planted tail fault
--------------------------------------

`make model-sweep` runs the model bench's block runs alone (tclsh tcl/model.tcl -blocks) at
tt over 1.62, 1.8 and 1.98 V and -40, 27 and 105 C, writes build/model_sweep.txt, and plots
doc/plots/access_time.png against the tt readwrite runs of a sign-off run folder
(READWRITE_RUNS, by default build/signoff/rutsa/spec/readwrite). $PYTHON_EXE has no
matplotlib on this machine, so the plot runs under python3. The sweep on commit 4451778 gave
these model access times (ns), plotted against the tt readwrite runs of the CI run of
d2092b7, where the model reads 6.0% short at -40 C (2.580 against 2.745 ns), 5.4% at 27 C
and 5.2% at 105 C, all at 1.8 V:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - supply
     - -40 C
     - 27 C
     - 105 C
   * - 1.62 V
     - 3.343
     - 3.616
     - 3.847
   * - 1.8 V
     - 2.580
     - 2.864
     - 3.150
   * - 1.98 V
     - 2.112
     - 2.405
     - 2.679

The readwrite run at tt with vhl_sel at 1 reads in 2.950 ns against 3.027 ns at vhl_sel 0,
while the model's access time does not depend on vhl_sel.

The planted fault tests/faults/long_tail.patch enters the first half's tail device M5 of the
amplifier with L=1.5 instead of L=1 in its schematic and in layout/slice.tcl. It was first
written against the typed-out schematic and its device table, and was made again on the drawn
schematic, where `signoff run -j 2 signoff/slice.toml` on commit e794462 also passed with both
faults caught.
On the patched copy the slice bench's resolve delay at vhl_sel 0 rose from 0.857 to 1.188 ns
at tt and to 1.458 ns at ss_cold (1.05 ns in the CI run of ab1e100), and `signoff run signoff/slice.toml` passed with
both faults caught. The model bench's block mode on the patched copy at tt gave a resolve
delay of 1.516 ns against 1.167 ns, now from the read of a 0, and a model access time of
3.091 ns against 2.864 ns.

Column fixture loads from the drawn slice
-----------------------------------------

The column bench hung 15 fF on se and on each column select for the other three slices and
the wire, an estimate from before the slice was drawn. Its se reached half the supply
0.55 ns after clk at tt against 0.85 ns in the macro (column run tt_vhl_sel_0 of the CI run of
d2092b7, and the model bench's macro run at tt). A deck that swings se, csel0 and vhl_sel of
one extracted slice from a source at tt draws 64.3 fC, 8.9 fC and 12.8 fC, which is 35.7 fF,
4.9 fF and 7.1 fF over 1.8 V. The fixture now carries three slices' worth of each and the
macro's 10 fF wire estimate, 117 fF on se, 25 fF on each column select and 31 fF on vhl.
se now reaches half the supply 0.75 ns after clk at tt, against 0.57 ns before and 0.85 ns in
the macro (the rest of that difference was not traced). The rows judged on the column bench hardly moved (signoff sim on commit b8d69f2 against the
CI run of ab1e100):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - 15 fF
     - from the drawn slice
   * - pd after dout, ff_hot, vhl_sel 1 (ps)
     - 2151
     - 2156
   * - pd after dout, ff, 1.98 V, -40 C, vhl_sel 1 (ps)
     - 1626
     - 1619
   * - pd after dout, tt, vhl_sel 1 (ps)
     - 2570
     - 2575
   * - sense supply 3 ns after pd, ff_hot, vhl_sel 0 and 1 (uA)
     - 0.74 and 0.77
     - 0.71 and 0.75
   * - latches open after the far wordline is off, ff_hot, vhl_sel 0 (ps)
     - 418
     - 418

se starts the amplifier's tail, and pd and dout both follow the falling output, so the later
se moves the two together and leaves the margin between them.

Idle current read during the precharge
--------------------------------------

The startup bench printed an idle current averaged from 2 ns to 9 ns after the last clock
fall, 0.32 uA at tt, 23 uA at ss_cold and 10.9 uA at ff_hot in the CI run of ab1e100. At
ss_cold that window still held the precharge and the inputs' change of the idle cycle, up
to 350 uA until 2.5 ns into it, and at tt the current was still falling, from 0.29 uA at
5 ns to 0.21 uA at 9.5 ns. The idle bench (benches/idle.sp, `make idle`) now stops the clock
low after a write and a read of word 63, with the macro deselected, and reads the current
over the last 20 ns of a 600 ns tail. A tail of 100 ns after the startup bench's sequence was
not enough: its last 20 ns read 0.076 uA at tt and the 20 ns before 11% more. With 600 ns the two windows agree within 1% at
every corner, and tt reads 0.040 uA. The startup bench keeps its error count and no longer
prints a current. The sequence setting `stop` gives the clock one pulse an access and then
holds it low for the time it names.

Schmitt buffers on the amplifier outputs
----------------------------------------

The replica threshold cells (schmitt_upper, schmitt_lower) are gone. A Schmitt buffer
(xschem/schmitt_buffer.sch) sits directly on each amplifier output: a six-transistor Schmitt
inverter whose falling trip is set by its input pfet M1 against the feedback pfet M5 from the
pull-up midpoint to vss, a second feedback pfet M8 behind the switch M7 that vhl_sel turns on
at 0 for the lower trip, and an output inverter. The detector joins the two buffers in a
high-skew nand, whose output fires a dynamic inverter precharged by se and kept low once it
falls, and arm is still se and not pd. The amplifier keeps its pair and mirror; each tail is a
long always-on nfet over a short se switch and a pd foot, so pd cuts the tails directly, and
every reset is gated by se alone. The slice (spice/slice.spice) carries its wire as named
estimates, about half of the drawn slice's: 5 fF on each output and mirror node, 11 fF on se,
10 fF on pd and 11 fF on each data line.

The falling trips and the zero-split floor, DC, from `signoff sim signoff/rutsa.toml offset
--corner C --samples 0` on commit 26340af (the trip sigma is an estimate from the buffer's
device areas and their shares of the trip, about 8.6 mV at every corner):

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - corner
     - floor (V)
     - upper trip (V)
     - lower trip (V)
     - gap, upper (mV)
     - zerosplit minimum (V)
   * - tt
     - 0.946
     - 0.533
     - 0.452
     - 412
     - 0.691
   * - ss_cold
     - 0.659
     - 0.369
     - 0.361
     - 290
     - 0.510
   * - ff_hot
     - 1.241
     - 0.691
     - 0.574
     - 550
     - 0.874
   * - fs_cold
     - 0.846
     - 0.421
     - 0.400
     - 425
     - 0.529
   * - sf_hot
     - 1.075
     - 0.640
     - 0.534
     - 434
     - 0.861

At fs, 1.98 V, -40 C the floor is 1.098 V and the upper trip 0.606 V, a gap of 492 mV. The
zerosplit minimum is the lowest amplifier output of the zerosplit bench's reads with the
wordline held off (`signoff sim signoff/rutsa.toml zerosplit --samples 0 --at vhl_sel=0,1`,
the lower of the two values), the dip when se rises being far below the DC floor. Against
that dip the upper trip still keeps 108 mV at fs_cold and 141 mV at ss_cold, about 12 and
16 times its estimated sigma.

The critical column (`signoff sim signoff/rutsa.toml column --corner C --samples 0 --at
vhl_sel=0,1` on commit 26340af) reads without error and with pd falling once at every
corner, with these margins of pd after dout (ps) and currents 3 ns after pd (uA):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - corner
     - margin, vhl_sel 0
     - margin, vhl_sel 1
     - current, vhl_sel 0
     - current, vhl_sel 1
   * - tt
     - 486
     - 424
     - 0.154
     - 0.108
   * - ss_cold
     - 664
     - 615
     - 0.598
     - 0.489
   * - ff_hot
     - 406
     - 321
     - 0.423
     - 0.403
   * - ff, 1.98 V, -40 C
     - 267
     - 233
     - 0.093
     - 0.065
   * - fs_cold
     - 521
     - 475
     - 0.138
     - 0.097
   * - sf_hot
     - 479
     - 390
     - 0.193
     - 0.138

pd's highest level while it is kept low is 34 mV at most (sf_hot). At ss_cold se falls about
1 ns after pd, so the window 3 ns after pd holds the tail of the outputs' reset, not
leakage. The slice bench (`signoff sim signoff/rutsa.toml slice --corner C --samples 0
--at vhl_sel=0,1`) resolves a 100 mV split in 0.466 ns at tt, 0.525 ns at ss_cold and
0.452 ns at ff_hot, and the detector takes 1.20 and 1.14 ns (vhl_sel 0 and 1) at tt. The
whole macro reads in 2.041 ns at tt and 3.365 ns at ss_cold and 105 C (readwrite, vhl_sel 0).

Over 50 seeds (`signoff sim signoff/rutsa.toml offset --corner C --samples 50`, the deck of
commit 9390336) the offset sigma is 9.84 mV at ss_cold, the worst corner, and the least gap
of the upper trip below the floor is 269 mV (ss_cold), and 314 mV at fs_cold, where the
floor's own spread is widest (81 mV). The spread of the higher of a slice's two upper trips is
4.2 to 5.1 mV, inside the estimate of 8.3 to 8.4 mV. Over 30 seeds at fs_cold with vhl_sel at
1, the column reads without error with a least pd margin of 399 ps, and with the wordline held
off pd never falls and dout never changes, the lowest output reaching 0.512 V.

Over 30 seeds at ss_cold with both vhl_sel values the column reads without error with a least
pd margin of 526 ps, and with the wordline held off pd never falls and dout never changes,
the lowest output reaching 0.497 V. The sense bench at tt (`signoff sim signoff/rutsa.toml
sense --corner tt --samples 0`, commit 8a6ad12) books 0.337 and
0.330 pJ a read on the slice's sense supply (vhl_sel 0 and 1) against 0.594 pJ for the held-on
amplifier, 57 and 56%. On today's array and control the energy bench at tt (`signoff sim
signoff/rutsa.toml energy --corner tt --samples 0`, commit 8a6ad12) reads 4.03 pJ a read, of
which the four slices take 1.45 and 1.42 pJ (vhl_sel 0 and 1).

Trips from a falling dc sweep
-----------------------------

The first trip figures came from a dc sweep of the buffer's input from vdd down to 0 and a
measure of where x crosses half the supply. ngspice's measure on that falling sweep gave
crossings that lay nowhere on the curve (1.077 V at tt against 0.42 V read from the sweep's
own points), and the sweep itself showed no hysteresis. The offset bench takes the trips from
a 200 ns transient ramp instead, and the trip sigma's gm from the same ramp 2 ns before the
crossing.

Buffer slower than its DC trip
------------------------------

With the feedback pfet M5 at W=0.6 and the second feedback pfet M8 at W=1 behind a
minimum switch, the DC trips at tt were 0.544 and 0.478 V, but in the slice bench x crossed
half the supply only when the output had fallen to 0.21 to 0.23 V, 0.63 ns after it passed
0.55 V. Near its trip the buffer's pull-up carries little more than the feedback device
takes, into the gates of both feedback devices on x, so the detector's delay is mostly the
buffer's own, and the two trips set pd only 27 to 44 ps apart. The column bench gave margins
of 432 and 395 ps at tt and 238 and 211 ps at ff, 1.98 V, -40 C (vhl_sel 0 and 1, commit
67bbada). M5 is now W=0.7, M8 W=1.5 and the switch W=0.84, which lowers both trips and
parts them; the margins rose to 486 and 424 ps at tt and 267 and 233 ps at ff, 1.98 V,
-40 C.

Long tail fault inside the resolve limit
----------------------------------------

tests/faults/long_tail.patch enters the long always-on tail device M5 of the amplifier's
first half with L=1.5 instead of L=1. On the patched copy the slice bench's resolve delay rose
from 0.466 to 0.675 ns at tt, from 0.525 to 0.763 ns at ss_cold and from 0.452 to 0.649 ns
at ff_hot, still well inside the row's 1.1 ns, because the slice with estimated wire resolves
in half the time of the drawn one (`signoff sim signoff/rutsa.toml slice --corner
tt,ss_cold,ff_hot --samples 0 --at vhl_sel=0,1` on a patched copy of commit 9390336). The
slice bench now also reads a 1 in a copy of its fixture with its own drivers, so that the
second half resolves, and prints the difference of the two resolve delays. It is 0.04 ps or
less at tt, ss_cold and ff_hot with both vhl_sel values, and 207, 234 and 195 ps on the
patched copy, where the row slice_resolve_skew (at most 100 ps) catches the fault. The
planted fault of the dout latch's swapped data gates is caught as before: the column bench
at tt reads four bits wrong and gives a pd margin of -17274 ps.

Local wordlines and precharge by column position
------------------------------------------------

Each row's wordline is split into four local wordlines, one for each column position, so
that a read opens four cells instead of sixteen. A row select (a NOR2 of its two predecode
lines, inverted) feeds four local wordline drivers, each a NOR2 of the row select and the
position's active-low column select followed by two inverters. The column select is a
two-input gate of wlen and a static decode of a1 and a0: a three-input gate would pull its
line, which carries the 16 drivers of its position and about 48 um of wire, through three
devices in series. The static decode also gives the four precharge selects, each
AND(pre_b, dec), so only the addressed position's bitlines float in an access.

On the readwrite bench at ss_cold and 105 C with vhl_sel at 0 (`signoff sim
signoff/rutsa.toml readwrite --corner ss_cold --samples 0 --at temp=105` on the circuit of
commit cb9f999), the far local wordline wl15_3 reaches half the supply 0.881 ns after clk
against 0.932 ns for wl15 in the single-wordline decode of commit d71734b, and the access
time is 3.256 ns against 3.406 ns, both with the schematic slice. wlen itself rises
0.131 ns earlier (0.547 ns), because it no longer drives 17 row gates and pre_b no longer
drives 48 precharge gates, which pays for the two stages the local decode adds after wlen. The
readwrite run took 338 to 375 s of analysis against 272 s for commit d71734b on a shared
machine, and the checkerboard at sf_hot 1769 s: the decode adds about 800 devices to the
macro.

A dummy wordline that leads the real ones
-----------------------------------------

The dummy wordline is driven from wlen through a copy of the column select with its decode
input tied true. A copy that drives only the dummy's own driver rises ahead of the real
select lines after a write, so the dummy falls and pre_b turns the precharge on while the
far local wordline is still up, against a cell just written. The copy's line therefore
carries 16 local wordline drivers, 15 of them in deselected rows, the mux select inverter
and the same 10 fF of wire as a real line. In the column bench the dummy then falls to 10%
of the supply 15 to 22 ps after wl15_3 at tt, ff_hot and ss_cold with both vhl_sel values
(the column runs of the next section).

Write guard taken on the wrong local wordline
---------------------------------------------

The column checker takes each write's guard from the fall of wl15, the one wordline of row
15. With local wordlines the write of word 62 raises wl15_2 only, and a checker that reads
wl15_3 for every write finds its fall in the next access: the guard read -12605 ps at tt with
vhl_sel at 0. Read on the local wordline of the written word (position = address mod 4), the
guard is 541 ps at tt, 384 ps at ff_hot and 921 ps at ss_cold, the least of both vhl_sel
values at each corner (`signoff sim ... column --corner C --samples 0 --at vhl_sel=0,1` on the
circuit of commit cb9f999, through a copy of the checker that reads that wordline and of the
column deck without its wl15 driver). The single-wordline decode of commit d71734b gives
418 ps at ff_hot with vhl_sel at 0 on the same bench, so the local decode costs 34 ps of it.
The column, zerosplit and slice decks still add a row driver on a net wl15 of their own,
which no cell of the fixture now uses, so the row driver stays in the library.

Energy bench read only one address bit
--------------------------------------

The energy bench read words 63 and 62 in turn, so only addr0 changed, 12 of the 13 input
latches and the row decode never switched, and the figure missed the cost that an address
change carries. The booked reads now alternate between word 63 holding 0xf and word 0
holding 0x0, so every address bit and every dout bit changes on each read. A read of word 0
first sets dout to 0x0, the next two reads are booked, and two writes then invert both words
and are booked as the write energy. A seeded random part follows: tcl/random_reads.tcl writes
distinct words with random data and reads them back in a random order (seed 1226, two words,
set in the Makefile, and typed out at build time like the other stimuli). The deck prints
every booked net and the block sums at both vhl_sel values, read_pj as the costlier of the
two, and random_pj beside it.

On the circuit of d71734b, before the local wordlines and the Schmitt detector, the old
sequence gave 3.93 pJ a read at vhl_sel 0 and the all-toggle reads 4.21 pJ at a 50 ps
maximum step. The input latches rose from 0.04 to 0.16 pJ and the row decoder from 0.24 to
0.36 pJ. These figures come from development variants of the deck with four booked reads
(`signoff sim signoff/rutsa.toml energy --corner tt --samples 0`, with --at maxstep for the
step).

Each whole-macro run of that variant took 326 s of CPU at each vhl_sel value. The step and the
length were therefore traded against the figure, at tt and vhl_sel 0:

=============================================  =========  =========  =======
variant                                        read       random     CPU
                                               (pJ)       (pJ)       (s)
=============================================  =========  =========  =======
four booked reads, four random words, 50 ps    4.209      3.880      326
four booked reads, four random words, 200 ps   4.120      3.814      200
four booked reads, three words, 100 ps         4.168      3.798      206
two booked reads, three words, 100 ps          4.177      3.798      200
=============================================  =========  =========  =======

The slices and dout latches carry most of the step's effect (1.74 against 1.67 pJ and 0.35
against 0.34 pJ from 50 to 200 ps). At 100 ps the first and second pair of the four booked
reads gave 4.163 and 4.173 pJ, so two booked reads stand for the pattern. The bench keeps
100 ps, two booked reads and two random words, with no idle cycle ahead of the first write.

Read energy by booked net
-------------------------

The core now books every share of a read on a supply of its own, and the energy bench
prints each one. The table gives the figures of commit 7708a03, the local wordlines and the
Schmitt detector merged with the new bench (`signoff sim signoff/rutsa.toml energy --corner
tt --samples 0`), in pJ a read, against the budget of each group.

=====================================  =========  =========  ========
net                                    vhl_sel 0  vhl_sel 1  budget
=====================================  =========  =========  ========
bitline restore (vdd_array)            0.157      0.157      0.20
data-line restore (vdd_wd)             0.273      0.273      0.22
se                                     0.287      0.288      0.25
pre_b                                  0.116      0.116
latch enable                           0.168      0.168
wlen                                   0.120      0.119
clock buffer                           0.044      0.044
rest of the control                    0.057      0.057
wdrv                                   -0.001     -0.001
control other than se                  0.504      0.503      0.40
input latches                          0.161      0.161
predecode                              0.159      0.158
row selects and local wordlines        0.178      0.180
column selects                         0.333      0.333
precharge selects                      0.060      0.060
latches and decoders                   0.891      0.892      0.35
each slice                             0.352      0.348
four slices                            1.406      1.392      1.20
dout latches into 20 fF                0.462      0.459      0.30
read                                   3.980      3.963      2.92
random reads                           3.671      3.648
write                                  2.199      2.200
=====================================  =========  =========  ========

The bench took 161.6 and 160.1 s of CPU for the two vhl_sel values. Every address bit
changes on the booked reads, and the latches and decoders take two and a half times their
budget there. The two random reads cost 0.31 pJ less than the booked ones. se is mostly
load, because each slice hangs 5.9 um of switch gates and its 11 fF wire estimate on it
and the macro adds 10 fF of wire.

Control drivers for the lighter nets
------------------------------------

With the bitline precharge on the four position selects, pre_b drives four select nands,
the four write drivers' data-line precharge and three control gates, about half its load
before. wlen drives the five select nands of the column decoder in place of 17 row nands,
and se drives the slices' small switches. The drivers were cut one step at a time. Each
step was measured with a development copy of the energy deck that runs vhl_sel 0 alone and
stops after the booked reads (`signoff sim` of a copy of signoff/rutsa.toml naming that
deck, at tt, not committed), in pJ a read.

=====================================================  =======  =====  =====  =========  =====
step (commit)                                          pre_b    se     wlen   latch en.  read
=====================================================  =======  =====  =====  =========  =====
merged circuit (7708a03)                               0.116    0.287  0.120  0.168      3.980
pre_b driver and its nor at half width (124a212)       0.101    0.287  0.120  0.167      3.959
se driver 2.52 to 1.68 um, nand narrower (211daef)     0.101    0.279  0.117  0.167      3.947
wlen driver, its nand4, latch enable (ed49a66)         0.098    0.278  0.107  0.164      3.919
fb nor pfets 1.68 to 0.84 um (fb1a242)                 0.098    0.278  0.107  0.164      3.909
=====================================================  =======  =====  =====  =========  =====

The wlen step takes the driver from 1.68 to 1.26 um and its nand4 from 0.84 to 0.64 um, and
the latch enable's opening devices to minimum width. The last step lightens each pd by 0.84 um of gate, which the slices supply, so it saved
2.8 fJ in each slice and 3 fJ in the rest of the control.

The Schmitt buffers' switches then grew (merged in 3fb354f), which moved the read to
3.942 pJ at vhl_sel 0 on the whole bench. Two further steps were measured on that circuit
in the same way. The se driver at 1.26 um with a minimum nand gave 3.940 pJ and was not
kept, because its slower edge cost each slice 1.1 fJ of the 2.6 fJ it saved on se. The
clock buffer at 1.26 and 0.64 um for its lighter fanout gave 3.939 pJ (64c6a0f) and was
kept.

The whole bench on 64c6a0f gives 3.939 and 3.898 pJ a read at vhl_sel 0 and 1, 3.619 and
3.586 pJ on the random reads and 2.145 and 2.146 pJ a write, for 140 and 137 s of CPU. The
control block takes 0.736 pJ (0.278 of it on se) against 0.791 pJ on 7708a03, and the read
energy row stays missed by 0.94 pJ.

The cuts cost access time at ss_cold and 105 C, where the readwrite bench reads in 3.486
and 3.487 ns at vhl_sel 0 and 1 on 64c6a0f (`signoff sim signoff/rutsa.toml readwrite
--corner ss_cold --samples 0 --at temp=105 --at vhl_sel=0,1`) against 3.221 ns at vhl_sel 0
on 7708a03. wlen rises 117 ps later, the far local wordline 136 ps later and the amplifier
output 268 ps later, the last 132 ps most likely from the later se, which was not measured
apart. At tt the read takes 2.115 ns, and the hold bench reads with no error at ss_cold and
ff_hot. The latches open later after a write, because the smaller
pre_b driver lets pre_b fall later: at ff_hot the column bench gives 485 and 488 ps from
the local wordline's fall to the latch enable's rise at vhl_sel 0 and 1, against 382 and
383 ps on 7708a03. Its checker still looks for wl15, which the fixture no longer has, so
these figures come from a copy of tcl/columncheck.tcl that reads the written word's local
wordline (not committed).

With the half-scale dummy select line merged (98de772), the whole bench gives 3.880 and
3.839 pJ a read at vhl_sel 0 and 1, 3.559 and 3.525 pJ on the random reads and 2.069 and
2.063 pJ a write, for 138 and 155 s of CPU. wlen falls to 0.100 pJ and the column selects
to 0.283 pJ, the control block takes 0.730 pJ, and the column bench at ff_hot gives 464 and
466 ps of write guard through the same copy of the checker. The readwrite bench at ss_cold
and 105 C reads in 3.490 and 3.495 ns at vhl_sel 0 and 1 with no error, at tt in 2.112 ns,
and the hold bench reads with no error at ss_cold and ff_hot.

What is left in the control is load that other cells set. se carries about 86 fF of slice
switches and wire (0.278 pJ over vdd squared), the latch enables the 13 latches' clocked
gates and 12 fF of wire each, and wlen the five select nands with their 2 um pull-downs.
Outside the control, the dout latches (0.47 pJ against 0.30 pJ) and the latches and
decoders as a group (0.84 pJ against 0.35 pJ, 0.28 of it on the column selects) are the
largest overruns on 98de772.

Sense baseline with the slice's wire
------------------------------------

The sense bench's baseline amplifier had no wire, while the power-down slice carries its
estimates, so the ratio compared a wired slice with a bare one. The baseline now carries
the same estimates as the slice (5 fF on each output and mirror node, 11 fF on its se),
and the two share the data lines. On the circuit of d71734b the ratio was 65.7 and 62.6% at
vhl_sel 0 and 1, with 0.602 and 0.604 pJ for the baseline. With the Schmitt detector and
the control above (fb1a242) the power-down slice's sense supply takes 0.327 and 0.322 pJ a
read against 0.602 pJ, a ratio of 54.4 and 53.5% against the stretch limit of 40%
(`signoff sim signoff/rutsa.toml sense --corner tt --samples 0`). With the wider switches of
the Schmitt buffers and the half-scale dummy select (98de772) it takes 0.334 and 0.327 pJ
against 0.601 and 0.602 pJ, 55.5 and 54.4%.

A select line of half a real one's load for the dummy
------------------------------------------------------

The dummy's select copy carried the whole load of a real select line and switched in every
access. The copy is now a column select at half width, 0.42 um of pfet and two 0.8 um nfets
in series against 0.84 um and 1.6 um in a real one, and its line carries a little over half
a real line's load: the dummy's own local wordline driver, one pfet and one nfet of 3.78 um
that stand for the nor input gates of nine deselected drivers, the mux select inverter at
half width and 6 fF of wire. A deselected driver holds its output low, so a real line sees
only its two nor input gates, and the replica carries those gates and nothing behind them.
The 120 devices of the 15 deselected copies go, and the core falls from 3152 to 3034 devices.

At exactly half the load (seven gates and 5 fF, commit 37e1706, with the driver sizes of
the next section) the dummy fell to 10% of the supply 26.9 ps after wl15_3 at tt and 68.6 ps
after it at ss_cold, but only 0.2 ps after it at ff_hot and 1.5 ps before it at ff, 1.98 V,
-40 C, the hazard the copy exists to prevent. Seven separate pairs of 0.42 um gates in place
of the two wide devices gave 1.4 ps before it at ff_hot, so the width of the stand-in
devices is not the cause. With nine gates and 6 fF (commit f02907b) the dummy falls after
wl15_3 after every write of the column bench:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - corner
     - dwl after wl15_3 (ps)
     - write_guard (ps)
   * - tt
     - 60.6
     - 777.1
   * - ff_hot
     - 22.8
     - 496.8
   * - ff, 1.98 V, -40 C
     - 21.5
     - 532.1
   * - ss_cold
     - 121.4
     - 1441.0
   * - sf, 1.62 V, -40 C
     - 157.0
     - 1433.8

Both are read with vhl_sel at 0 (`signoff sim ... column --corner C --samples 0 --at
vhl_sel=0`, adding `--at vdd=1.62 --at temp=-40` for sf) through the copy of the column
checker and deck of the section above, which reads the written word's local wordline; the
lead is the gap between the 10% crossings of dwl and of the written local wordline after each
write of the column sequence, the least of the three. On commit 37e1706 vhl_sel moved the
lead by less than 0.1 ps and the guard by at most 9 ps.

On the energy bench (`signoff sim signoff/rutsa.toml energy --corner tt --samples 0 --at
vhl_sel=0`) the half copy at commit 48334e0 took the column selects from 0.335 pJ to 0.283 pJ
and wlen from 0.107 pJ to 0.101 pJ, and the read from 3.939 pJ to 3.880 pJ, against commit
e6fec3b, the local decode with the control and detector changes merged.

Decode sized to its loads
-------------------------

The local wordline driver's nor pfets are at the minimum width, which takes 16 x 0.42 um of
gate off each select line, and the column selects are scaled with the line to 0.84 um of
pfet and two 1.6 um nfets, as is the dummy's half copy. The row select is at the minimum
width throughout: row_b is static through the access, and the predecode lines carry four row
nors each. On the energy bench at tt and vhl_sel 0 (commit 37e1706 against 48334e0) the
column selects fall from 0.283 pJ to 0.255 pJ, the row selects and local wordlines from
0.175 pJ to 0.157 pJ, the predecode from 0.164 pJ to 0.154 pJ and wlen from 0.101 pJ to
0.092 pJ, and the read from 3.880 pJ to 3.821 pJ. With the dummy's heavier line of the
section above (commit f02907b) the read is 3.833 pJ and the column selects 0.264 pJ.

The weaker nor pull-up costs time in the decode and none in the access. On the readwrite
bench at tt, 27 C and vhl_sel 0 (`signoff sim signoff/rutsa.toml readwrite --corner tt
--samples 0 --at temp=27 --at vhl_sel=0`) wl15_3 reaches half the supply 0.289 ns after wlen on
commit f02907b against 0.244 ns on commit e6fec3b, but wlen rises 18 ps earlier (0.434 ns
against 0.452 ns) for its lighter load, and the access time is 2.099 ns against 2.115 ns. At
ss_cold and 105 C (the same command with `--corner ss_cold --at temp=105`) commit 37e1706
reads 3.458 ns, with wl15_3 0.434 ns after wlen, and commit f02907b 3.467 ns, with wl15_3 0.433 ns after wlen.

Run time of the lighter decode
------------------------------

The readwrite run at tt, 27 C and vhl_sel 0 (`signoff sim signoff/rutsa.toml readwrite
--corner tt --samples 0 --at temp=27 --at vhl_sel=0`) took 346.1 s of analysis on commit
e6fec3b and 391.9 s on commit f02907b, run one after the other on the shared machine at a
load average of 5 to 6. The second run took 21439 Newton iterations against 21013 and 6596
timepoints against 6542, and 18.3 ms an iteration against 16.5 ms, so the machine's load
moved the time more than the 118 devices the core lost (3.7% of its 3152). The decode's
share of the run time is therefore not settled by these two runs; the 512 devices of the 64
local wordline drivers are still the bulk of what the local decode added. The checkerboard
at sf_hot (`signoff sim signoff/rutsa.toml checkerboard --corner sf_hot --samples 0`) reads
no errors on commit f02907b and took 1506 s of analysis, against the 1769 s of commit cb9f999
on an earlier state of the machine.

Column fixture on the schematic slice and the local wordlines
-------------------------------------------------------------

The column fixture still hung 117 fF on se for the other three slices, the charge of three
drawn slices and the macro's wire, and 31 fF on vhl. A schematic slice takes about 19 fF on
se (its switch gates and the 11 fF wire estimate) and 3.2 fF on vhl_sel, so the fixture now
carries 67 fF and 20 fF. The column, zerosplit and sense decks kept a row driver of the single
wordline, which nothing in the fixture used after the split, and zerosplit held the row off
through it, so its reads flagged no_wordline would have opened the cell. Row 15's row select
now takes its first predecode input from the deck: tied low in the column and sense decks,
and driven from wl_allow in zerosplit. The column checker reads each write's guard on the
local wordline of the written word (wl15_2 for word 62, wl15_3 for word 63).

On commit 95a918a (`signoff sim signoff/rutsa.toml column zerosplit --corner C --samples 0
--at vhl_sel=0,1`) the column reads without error and pd falls once at tt, ss_cold, ff_hot,
fs_cold and sf_hot, with the least pd margin 309.6 ps at ff_hot and 222.8 ps at ff, 1.98 V,
-40 C (vhl_sel 1), 0.398 and 0.374 uA 3 ns after pd at ff_hot, and a write guard of at
least 475 ps (ff_hot). With the wordline held off pd never falls and dout never changes, and
the lowest output is 0.510 V at ss_cold.

CPU of the sign-off run on this machine
---------------------------------------

The CI run of f8d0310 took 547.1 CPU-minutes with six runs at once, three times the budget
of 180. Most of the gap is the machine: the first 30 ns of the readwrite bench at tt took
15.1 ms of CPU a Newton iteration on commit 5797461 (three runs at once, `signoff sim
signoff/rutsa.toml readwrite --corner tt --samples 0 --at vhl_sel=0` with the deck cut
short) and 15.4 ms on today's circuit (one run, the CI run's deck cut short), against 6.3 ms
recorded for the circuit of 741b1b6 on the machine that measured the 182.2 CPU-minutes of
48d140a. Six runs at once inflate the time of an iteration by 0 to 30%, not twice: the CI
run's readwrite at tt took 20.2 ms an iteration. Of the time in an iteration, 70% is the
device load and 10% the matrix factor (ngspice's `rusage all`), and a device that holds
still costs about as much as one that switches, so the time goes with the device count
and the iterations.

Three cuts were tried.

The column fixture hung 60 whole local wordline drivers, deselected, on its select lines for
their gate load. Only their nor's two csel_b gates load the line while row_b is high, so
each is now those devices and the nor's row_b pfet alone, 3 of 8 (`deselected_driver` in the
fixture). A development copy of the column run at tt and vhl_sel 0 took 50.4 s of analysis
against 69.1 s, in 10100 iterations against 10254.

The zerosplit bench ran the same fixture in 100 runs of its own, the same corners, seeds and
vhl_sel values as 100 of the column bench's 103. Its two reads with the wordline held off
now follow the column sequence's first real read of each value, and the column deck drives
row 15's select from wl_allow, so the column bench prints pd_falls, dout_changes and
sa_min_v beside its own figures and the zerosplit rows read them. These reads now run at
the column bench's 70 ps step in place of 200 ps. On the trimmed fixture the column run at
tt and vhl_sel 0 (`signoff sim signoff/rutsa.toml column --corner tt --samples 0 --at
vhl_sel=0`) took 57.3 s of analysis in 12551 iterations, against 69.5 s for the column run
and 34 s for the zerosplit run before. Its figures moved little: pd margin 481.5 ps against
484.5, current 3 ns after pd 0.169 uA against 0.165, write guard 777.0 ps against 777.1,
pd while latched 0.022 V, and the lowest output with no wordline 0.690 V against 0.693 V at
200 ps.

Looser convergence tolerances were measured on development copies of the readwrite deck
cut at 145 ns, past the first read of word 63, and of the checkerboard cut at 200 ns, at tt.
vntol=1e-4 took 6% of the readwrite iterations off and left its access time within 0.3 ps;
with abstol=1e-10 it took 9% off the checkerboard's. chgtol=1e-16 at a 300 ps or 1 ns step
took 77% and 80% more iterations than the 70 ps step, and trtol=1 at 300 ps 23% more, so
the error control of ngspice does not buy a longer step. None of these was taken: they
save less than a tenth and each would move every figure against the fine-step reference.

The budget stays on signoff/pending. With the column and zerosplit runs merged, the
sign-off's analyses on this machine come to about 370 CPU-minutes at one run's speed: 21
readwrite runs of about 330 s, 5 checkerboard runs of about 1330 s and 103 column runs of
about 57 s are 324 of them.

Read energy: the attempts on this design
----------------------------------------

The read energy row (3.0 pJ at tt) was missed on the Schmitt detector and the local
wordlines after three changes, each measured on the energy bench at tt and vhl_sel 0 and
recorded above: the control drivers cut for their lighter nets (3.980 to 3.909 pJ on a
development copy of the deck, control drivers for the lighter nets), the dummy's select line
as a half-scale replica (3.880 pJ on the whole bench, same section), and the decode sized to
its loads (3.821 pJ, then 3.833 pJ with the dummy's heavier line, decode sized to its
loads). The CI run of f8d0310 read 3.833 pJ. What is left over budget is the latches and
decoders (0.79 pJ against 0.35), the four slices (1.42 pJ against 1.20) and the dout
latches (0.48 pJ against 0.30).

The other leaf cells drawn
--------------------------

The bitcell, precharge, write driver, input latch, predecoder, row driver, dummy row,
column decoder, control, row select and wordline driver are now drawn xschem schematics
with wires, like the slice's cells, so tcl/schematic.tcl, its device tables and the
Makefile's schematics rule are gone. Every leaf cell is now its own source.

Each drawing places its gates left to right in the order the signal passes them, with
the cell's inputs on the left and its outputs on the right. A gate is drawn as its
transistors: the pull-up network hangs from the supply rail at the top of its row and the
pull-down network stands on vss at the bottom, with series devices stacked and parallel
devices side by side, joined by wires. The output node runs right as a wire, and straight
into the next gate where that gate's first transistor pair takes it. The larger cells have
rows by function. In control, the clock buffer, pre_b driver and latch enable form the
first row, the cs and we inverters, the pd nor and the done latch the second, and the
wlen, se and wdrv drivers the third, each driver on its own supply rail. In the column
decoder, the address inverters and the static decode form the first row, the column
selects the next two, the dummy select with its gate loads the fourth, and the precharge
selects the last two.

Feedback (the done latch, the input latch's hold stage and the bitcell's cross-coupled
pair) and nets that reach gates in other places are joined by labels. Every internal node
keeps its name from the device tables through a label, so the netlists name the same nets
as before. A device whose drain and source share a net, as in the dummy row and the column
decoder's stand-in nor input gates, has the two tied by a loop of wire. The dummy row's
6.4 fF capacitor stands under the title wire estimate. The notes that the tables carried
stand below each drawing.

Before each table was deleted, the drawing was netlisted by the build's rule and compared
with the netlist of its typed-out schematic, made at commit 2e0ea0e and kept outside the
repository, in the same three ways as the slice's cells:

.. code-block:: bash

   make build/netlist/NAME.spice
   diff <(grep -v '^\*\* sch_path' typed/NAME.spice) <(grep -v '^\*\* sch_path' build/netlist/NAME.spice)
   # device lines joined across continuation lines and sorted, in each netlist
   awk '/^\+/ {line = line " " substr($0, 2); next} {if (line != "") print line; line = $0}
     END {print line}' NETLIST | grep -v '^[*.]' | sort
   netgen -batch lvs "typed/NAME.spice NAME" "build/netlist/NAME.spice NAME" \
     $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl NAME.out

=================  =======  ===============  ==================  ==================
cell               devices  netlist          sorted device       netgen
                            (sch_path left   lines
                            out)
=================  =======  ===============  ==================  ==================
bitcell            6        identical        identical           match uniquely
precharge          3        identical        identical           match uniquely
write_driver       14       identical        identical           match uniquely
input_latch        14       identical        identical           match uniquely
predecoder         20       identical        identical           match uniquely
row_driver         10       identical        identical           match uniquely
dummy_row          9        identical        identical           match uniquely
col_decoder        76       identical        identical           match uniquely
control            60       identical        identical           match uniquely
row_select         6        identical        identical           match uniquely
wordline_driver    8        identical        identical           match uniquely
=================  =======  ===============  ==================  ==================

The first drawing of the write driver failed all three: Mequalize's drain sat on net1 in
place of dlb. Both rows end in dlb, and the pin was placed at the end of the second row,
so the first row's wire ran to the edge and met nothing. The pin now ends the first row,
and the second row's dlb wire ends in a label.

The dummy row's count includes its capacitor. As a check of the checks, a copy of the row
select netlist with one gate moved from sela_b to selb_b failed both the sorted compare
and netgen ("Netlists do not match"). No test, bench or planted fault read the tables.

On the drawn cells (commit fae0968) `make -B build` and `tclsh tests/all.tcl` (102
passed) pass, and `signoff sim signoff/rutsa.toml readwrite --corner tt --samples 0 --at
vhl_sel=0 --out build/try/rw -j 1` reads with no error at all three temperatures and gives
an access time of 2.0994 ns at 27 C, the same as before the drawings (1.917 ns at -40 C,
2.2946 ns at 105 C).

Slice redrawn for the Schmitt detector
--------------------------------------

layout/slice.tcl draws the slice of the Schmitt detector in 16.00 by 47.62 um (763 um² as
LVS reports it), 45% of the 16.00 by 106.98 um of the replica-threshold drawing, at the
pitch of four columns. The script reads each device's model, W and L from the leaf
netlists in build/netlist, so a resized device is drawn at its new size on the next build
and the layout cannot drift from the schematic. Two devices of one row whose facing
terminals are on the same net share one contact (a leading = in the row table), which
takes 0.59 um off the row for each pair, and a net held in one shared contact gets no
metal. The column mux, the input pairs and mirrors and most of the detector are drawn as
such chains: each input pair is one island of four fingers, mirror, tail, output, tail,
mirror, with a finger-sized dummy at each end, and each mirror one island of mirror,
vdd_sense, output, vdd_sense, mirror.

From the top, the tiers are the four column-mux cells (P row over N row), the first half of
the amplifier (its mirror with the output, mirror and tail resets over its pair and tail
chain), the two Schmitt buffers (P row over N row, the sa_out buffer on the left, the two
upper-threshold switch and feedback pairs side by side in the same orientation in the
middle), the second half (pair and tail chain over the mirror, drawn as the first's mirror
image), and the detector. The data lines and bitlines run in met3, the amplifier outputs,
se and pd in met4, and every row's rail sits over its own well or substrate tap strip.

The first build failed DRC: where a narrow device shares its contact with a wider one, its
gate contact sat beside the wider island (Magic: 41 li.3, 8 licon.9 with psdm.5a, 6 poly.4
and 4 met1.2). A gate next to a wider island of its chain now takes its contact beyond that
island. The long keeper M36 of the detector could not share a contact with the 1.26 um
evaluation device M32, because its poly then ran 0.01 um from M32's diffusion, and it has
an island of its own. The first LVS then found dl shorted to sa_outb: the met4 trunk of
sa_outb stood on the slot of the met3 trunk of dl, and the met3 pad of its via landed on
dl. Every met4 trunk now takes a slot that no met3 trunk uses over its height.

Resolve on the compact slice
----------------------------

The first cut (178c3ba) passed DRC and LVS with 1.084 ns of resolve at ss_cold, 16 ps inside
the row. Runs of its ss_cold deck (vhl_sel 0) with some extracted capacitors deleted gave
0.344 ns with none left, 0.691 ns without those on the outputs, 0.802 ns without se, 0.867
ns without the tails, 0.961 ns without the data lines, 0.979 ns without the Schmitt x nodes
and 1.033 ns without the mirrors. Each further cut was measured with `signoff sim
signoff/slice.toml slice --corner ss_cold --samples 0 --at vhl_sel=0,1`:

- each Schmitt buffer's n devices beside its own outputs and the second half drawn
  mirror-image: 1.086 ns (x coupled less to sa_out, but se grew by 1.6 fF);
- the se and pd trunks moved to the middle of the slice, so that each half's se and pd
  stubs sit on one side of them: 0.988 ns (c16525b);
- M5 at the outer end of its pair row: 1.105 ns;
- the Schmitt n devices left of the pair and the se resets split between the two ends of
  the mirror row: 1.137 ns;
- the two Schmitt buffers whole in a tier of their own, and the first pair row anchored at
  the end away from M5: 1.002 ns, kept (69bbf5b).

The 0.988 ns cut was not kept, because the long-tail fault could not be built on it: the
fault's M5 at L=1.5 moved the centred pair row by 0.25 um, and no track order of that
channel avoided crossing stubs of the mirror and the output (`signoff run -j 2
signoff/slice.toml` reported the fault's build as failed, which is no catch). The first
half's pair row is now anchored at its left end, away from M5, so a longer M5 moves only
the tail chain's own gates. The second half's pair row stays centred: anchored at its
right end, no track order of its channel is free of crossing stubs.

The layout fault draws the first mirror A B B B. A pair of fingers typed out of order in
the shared-contact chain of the input pair either breaks the chain or moves a terminal
onto a stub that crosses another net, and the script stops before any check runs.

Wire of the compact slice
-------------------------

The table gives each net's wire in fF, ground and coupling capacitors added, from `signoff
extract signoff/slice.toml slice`, against the estimate that the schematic slice carries.
The pex figure slice.wiring_fF, the whole slice's wire, is 166.6 fF on 178c3ba and 162.2 fF
on 69bbf5b.

=========  ========  =======  =======
net        estimate  178c3ba  69bbf5b
=========  ========  =======  =======
sa_out     5         8.9      8.5
sa_outb    5         9.3      8.9
mirror     5         8.2      6.9
mirrorb    5         7.8      6.6
se         11        13.7     13.8
pd         10        10.0     12.0
dl         11        13.4     13.7
dlb        11        14.5     13.4
tail_a               4.9      4.3
tail_b               4.7      4.0
=========  ========  =======  =======

The mirrors come within 2 fF of their estimate. The outputs, se, pd and the data lines stay
20 to 80% over it. Each output reaches both rows of its amplifier tier and of the Schmitt
tier, se and pd reach both amplifier tiers and the detector, and the data lines run from
the column mux to the second pair, some 30 um of met3.

`signoff run -j 2 signoff/slice.toml` on 69bbf5b passes DRC (KLayout and Magic), LVS, pex,
both faults and the resolve row. The resolve figures of the first half (slice.resolve_ns)
and of the second (resolve_one_ns) come from that run, the schematic's from `signoff sim
signoff/slice.toml slice --schematic --samples 0` at the same corners; the schematic slice
here has no wire estimates.

=======  ========  =========  =========  ==========  ==========  ==========
corner   vhl_sel   resolve,   resolve,   resolve,    detector,   detector,
                   first      second     schematic   extracted   schematic
                   (ns)       (ns)       (ns)        (ns)        (ns)
=======  ========  =========  =========  ==========  ==========  ==========
tt       0         0.809      0.859      0.344       2.007       1.079
tt       1         0.809      0.858      0.344       1.871       1.028
ss_cold  0         1.002      1.057      0.361       3.015       1.576
ss_cold  1         1.002      1.057      0.361       2.869       1.520
ff_hot   0         0.730      0.775      0.334       1.575       0.864
ff_hot   1         0.730      0.775      0.334       1.417       0.795
=======  ========  =========  =========  ==========  ==========  ==========

The second half resolves 55 ps later than the first at ss_cold, 43 ps inside the row; the
cause of the difference was not traced.

The macro on the drawn slice
----------------------------

With the slice's layout key in a copy of the macro's configuration (commit 5c9adf0, the
compact drawing merged), the benches took the extracted slice for the first time. The
development runs were `signoff sim build/extracted.toml BENCH --corner C --samples 0` with
the `--at` values named.

=================================  ==========================  ==========================
figure                             schematic slice, estimated  drawn slice, extracted
                                   wire (CI run of f8d0310)
=================================  ==========================  ==========================
access at ss_cold, 105 C (ns)      3.467                       4.236
read energy at tt (pJ)             3.833                       4.913
each slice's sense supply (pJ)     0.354                       0.564
se (pJ)                            0.279                       0.371
sense against the baseline         55.2%                       96.1%
current 3 ns after pd, ff_hot      0.398                       0.516 (vhl_sel 0), 0.477
(uA)
pd margin at ff, 1.98 V, -40 C,    224.2                       726.1
vhl_sel 1 (ps)
=================================  ==========================  ==========================

The column bench read without error, with pd falling once a read and never with the wordline
held off, at all five corners, both vhl_sel values and -40 C, and its least pd margin rose
from 224 to 726 ps, because the detector now takes 2.0 ns at tt and 3.0 ns at ss_cold
(slice bench, vhl_sel 0) against 1.20 ns at tt on the schematic slice with its estimates,
and the resolve 0.81 and 1.00 ns against 0.51 and 0.61 ns.
The slower detector keeps the amplifiers on longer: each slice's sense supply rose by 0.21
pJ a read and the read energy by 1.08 pJ. The current 3 ns after pd at ff_hot reads 0.516
uA at vhl_sel 0 against the limit of 0.5 uA, and at ss_cold, where pd falls 6.7 ns after
the edge, the window reaches the next precharge and reads 30 uA; that row is stated at
ff_hot alone. The startup bench read without error at ss_cold.

The sense bench's baseline carried the schematic estimates (5 fF on each output and mirror,
11 fF on se) against the drawn slice's extracted 8.5 and 8.9, 6.9 and 6.6, and 13.8 fF, so
its wire now follows the extraction. The ratio above was read before that change.

The drawing is over its wire budget on every net (the compact slice's notes above) and its
extracted devices carry the drawn junctions, and the detector's delay doubled; the next
section finds where. The macro's configuration now takes the drawn slice, and
the read energy and the current after pd stand on signoff/pending. The CI run of b1be74e
read them as in the development runs: 4.913 pJ a read and 0.516 uA at ff_hot, with the
sense ratio at 94.6% against the baseline that carries the extracted wire.

Where the drawn slice's detector loses its time
-----------------------------------------------

Copies of the slice bench's run at tt and vhl_sel 0 from the CI run of b1be74e, with some of
the extracted slice's wire capacitors deleted from its netlist and run again with ngspice
alone, give:

======================================================  ===========  ============
wire deleted                                            resolve      detector
                                                        (ns)         (ns)
======================================================  ===========  ============
none (the CI run's figure)                              0.807        2.007
all 393 wire capacitors                                 0.328        1.139
the 165 on the detector's own nets (both Schmitt        0.702        1.263
buffers' inner nodes, trip, trip_b, the nand and
dynamic inverter's nodes, arm, pd)
the 30 on sa_out and sa_outb                            0.529        1.588
======================================================  ===========  ============

So the detector's own wire takes 0.74 ns of the 0.87 ns by which its delay exceeds the
drawing without wire, and the outputs' wire most of the resolve's. The buffers and the
detector's gates are near the minimum width and each drives 2 to 8 fF of wire, about as
much as its gate load. The next step is to draw the detector's nets shorter, or to size its
stages for the drawn loads and measure what that costs on se and the sense supply.
