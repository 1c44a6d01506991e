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
-----------------------------------------------------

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
   * - mirror W=3, tail L=2, replicas rescaled to every first ratio (lower L=3), minimum detector drivers, keeper L=2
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
50 fJ), the buffered pd with the ten gates it drives (about 40 fJ), the detector's pd,
enable and arm nodes (about 20 fJ each), and the amplifier's current while it is on
(about 40 fJ a nanosecond). No sizing tried brings the slice near 0.25 pJ, and the slice
row stays missed with the figures below.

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

Waveform names in the measurement helpers
-----------------------------------------

ngspice writes a saved current i(vsense) as vsense#branch and a saved hierarchical node as
xdut.xcore.wl0, with no v(). The helpers failed on both until wave.tcl looked them up
by those names too. The tclsh case branch_current.dat covers the first.
