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

Waveform names in the measurement helpers
-----------------------------------------

ngspice writes a saved current i(vsense) as vsense#branch and a saved hierarchical node as
xdut.xcore.wl0, with no v(). The helpers failed on both until wave.tcl looked them up
by those names too. The tclsh case branch_current.dat covers the first.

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
