rutsa datasheet
===============

rutsa is a 64-word by 4-bit synchronous SRAM macro on SKY130 for register files. It runs
from one supply of 1.62 to 1.98 V over -40 to 105 C and is clocked at up to 50 MHz. A read
is started by the rising clock edge and is ended by its own sense amplifiers, which cut
their current once their outputs have swung. A power-on self-test block, delivered as
synthesisable SystemVerilog beside the macro, chooses the detector threshold at reset.

Every figure below names the run that made it and whether it comes from transistors with
the sense slice extracted from its layout (extracted), from transistors with every cell
schematic (schematic), or from the real-number model (model). The extracted runs simulate
the compact drawn slice of the Schmitt detector, extracted with capacitance only, in each
bit position, inside a schematic array, control and decoders with junction areas and
estimated wire loads. The main figures come from the CI run of commit b1be74e (make test on
a clean clone), called the CI run below. The idle current and the sense sweep were not
rerun on this circuit and give the run that made them.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - pin
     - direction
     - function
   * - clk
     - input
     - The rising edge starts an access. The high phase holds it and the low phase
       precharges.
   * - csb
     - input
     - Chip select, active low.
   * - web
     - input
     - Write enable, active low.
   * - addr[5:0]
     - input
     - Word address. addr[5:2] selects the row and addr[1:0] the column of each bit.
   * - din[3:0]
     - input
     - Write data.
   * - vhl_sel
     - input, static
     - 1 selects the upper trip of the detectors' Schmitt buffers (earlier power-down),
       0 adds feedback for the lower trip (later power-down, more margin). Static.
   * - dout[3:0]
     - output
     - Read data, held from the end of one read until the next read changes it.
       Undefined before the first read.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V.

Operation
---------

Every input is captured by a latch that is transparent while clk is low and the
wordline is off. The latches are closed by a NOR of the clk pin and pre_b, one stage
after the pin, and each input passes an inverter ahead of its latch, so the hold time is
negative at every corner and the inputs may come from flip-flops on the same clock. The
latches reopen only after the dummy wordline at the far end of the array has fallen, so a
changing address or din never reaches a row that is still on. The row and column decode
settle while the latches are open and before wlen rises, so the setup time includes the
decode.

Each row has four local wordlines, one for each column position c, and local wordline c
opens the cells of columns c, c+4, c+8 and c+12, one in each bit. In a read, pre_b rises
and turns off the bitline precharge of the addressed position only; the other three
positions stay precharged through the access. wlen rises from the far end of the pre_b
wire, the addressed position's column select rises, and with it that position's local
wordline in the addressed row and se. The four opened cells discharge one bitline each,
the split reaches the data lines through the column mux, and one output of each amplifier
falls. Its data gate sets the dout latch, and later the Schmitt buffer on that output
trips and the detector pulls pd low. pd cuts the amplifier's tails, and the outputs, mirror
nodes and tail nodes are reset to vdd when se falls. When all four pd are low, fb sets the done
latch, which ends wlen, the local wordline, the column select and se. A clock high phase gives
exactly one access. A write drives one data line of each bit low through the column mux
for the high phase and ends at the clock fall.

Timing
------

The access time runs from clk at 50% to dout at 50% into 20 fF, over the worst bit and
edge of the reads of word 63, the farthest word, in the readwrite bench (extracted, CI
run). Every read of word 63 follows a read of the complement word, so each dout bit rises
and falls once.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - corner
     - -40 C (ns)
     - 105 C (ns)
     - own temperature, vhl_sel 0 (ns)
     - own temperature, vhl_sel 1 (ns)
   * - tt, 1.8 V (27 C)
     - 2.369
     - 2.810
     - 2.580
     - 2.580
   * - ss_cold, 1.62 V (-40 C)
     - 3.806
     - 4.236
     - 3.806
     - 3.806
   * - ff_hot, 1.98 V (105 C)
     - 1.697
     - 2.084
     - 2.084
     - 2.083
   * - fs_cold, 1.62 V (-40 C)
     - 3.217
     - 3.735
     - 3.217
     - 3.227
   * - sf_hot, 1.98 V (105 C)
     - 1.918
     - 2.312
     - 2.312
     - 2.312

The limit is 5.0 ns at every corner and 3.5 ns at tt. The temperature columns are taken
with vhl_sel at 0.

.. image:: plots/access_time.png

Access time against supply and temperature at the tt process, from the model (lines, its
block runs at each point by ``make model-sweep`` on commit b634686, extracted slice) with the
transistor points of the tt readwrite runs of the CI run. The model reads 3 to 5% short
(Real-number model, below).

The macro is specified and simulated at a 20 ns cycle with a 50% duty cycle. The clock
high phase must hold a read until every pd has fallen and the done latch has ended the
wordline and se, and the low phase precharges the bitlines and data lines and lets the
decode settle. On the extracted slice pd falls up to 5.7 ns after clk at ss_cold (model
bench, CI run), and the crossings, where the slow end of the range lies, have not run on it,
so the high phase must not be shortened below 10 ns, and no shorter cycle has been
simulated.

Input timing
~~~~~~~~~~~~

Setup and hold are found by ``make setup-hold``, which drives every pin from a
sky130_fd_sc_hd__dfxtp_1 and bisects the lead of the flops' clock over clk to 10 ps, in a
fixture of the 13 input latches, the control and both decoders (benches/timing.spice). A
run passes when every cycle latches its access's pins and raises exactly its wordline and
column select. The times are those of the data pins' 50% crossings against clk's in the
last passing run, and the lead is that of the flops' clock pin over clk. Figures are from
``make setup-hold`` on commit 152b0a5 (schematic, 175 minutes of one-thread runs over the
five corners, three at once). The setup times are short because wlen rises about 0.4 ns
after clk at tt, and the decode may settle in that time. They judge the decode only: a pin
that arrives at the setup limit can delay the wordline, and with it the access.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - corner
     - setup (ps)
     - hold (ps)
     - flops' clock lead at the hold limit, at the pins (ps)
   * - tt
     - 71
     - -63
     - 228
   * - ss_cold
     - 174
     - -111
     - 432
   * - ff_hot
     - 41
     - -10
     - 145
   * - fs_cold
     - 110
     - -57
     - 297
   * - sf_hot
     - 55
     - -45
     - 192

With every pin from such a flop whose clock pin leads clk's by 102 to 114 ps, a short
write and read sequence in which the pins change just after every edge reads no bit wrong
and raises no wrong wordline at every corner (hold bench, extracted, CI run).

Power-down margin
~~~~~~~~~~~~~~~~~

pd must fall at least 200 ps after dout is valid (within 10% of vdd of its final level), so
that the amplifier is never cut before the latch holds its bit. The column bench reads the
critical column, bit 3's four columns of 16 cells with its extracted slice, write driver,
dout latch, control and loaded row 15, and prints the worst read's margin (extracted, CI
run). The fs_cold seeds run with vhl_sel at 1 only, where the margin is least.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - corner
     - vhl_sel 0 (ps)
     - vhl_sel 1 (ps)
   * - tt
     - 1337
     - 1162
   * - ss_cold
     - 1951
     - 1754
   * - ff_hot
     - 1065
     - 868
   * - fs_cold
     - 1588
     - 1422
   * - sf_hot
     - 1241
     - 1039
   * - ff, 1.98 V, -40 C
     - 830
     - 726
   * - ss_cold, 30 seeds, least
     - 1749
     - 1563
   * - fs_cold, 30 seeds, least
     - not run
     - 1277

.. image:: plots/pd_margin.png

pd margin of every column run of the CI run, at each corner and vhl_sel value and over the
30 fixed-seed mismatch samples at ss_cold and fs_cold. The upper pair (vhl_sel 1) fires
earlier and has the smaller margin everywhere. The least margin is at the fast end of the
range, where the detector is quickest against the output latch. On the schematic slice with
estimated wire the least margin was 224 ps (CI run of f8d0310); the drawn slice's slower
detector raised it.

Power
-----

Read and write energy
~~~~~~~~~~~~~~~~~~~~~

The energy bench runs the whole macro at tt, 1.8 V, 27 C and 50 MHz, with every named net of
the core on a supply of its own (extracted slice, CI run of b1be74e). A read's energy is the
charge of two reads that alternate between word 63 holding 0xf and word 0 holding 0x0, so
that every address bit and every dout bit changes, with the low phase that follows each.
The random figure is the mean over reads of a seeded random sequence of addresses and
stored data. A write's energy is that of two writes that each invert every stored bit of
their word.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - vhl_sel 0
     - vhl_sel 1
     - limit
   * - read energy (pJ)
     - 4.91
     - 4.82
     - 3.0 (missed)
   * - random reads (pJ)
     - 4.61
     - 4.52
     -
   * - write energy (pJ)
     - 2.28
     - 2.28
     -

A read at vhl_sel 0 splits by net as follows (pJ).

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - net
     - energy
   * - bitline restore
     - 0.198
   * - data-line restore
     - 0.261
   * - se
     - 0.371
   * - pre_b
     - 0.098
   * - latch enable
     - 0.164
   * - wlen
     - 0.092
   * - clock buffer
     - 0.037
   * - wdrv
     - -0.001
   * - rest of the control
     - 0.055
   * - input latches
     - 0.158
   * - predecode
     - 0.155
   * - row selects and local wordlines
     - 0.158
   * - column selects
     - 0.329
   * - precharge selects
     - 0.061
   * - slice 0
     - 0.564
   * - slice 1
     - 0.564
   * - slice 2
     - 0.564
   * - slice 3
     - 0.564
   * - dout latches into 20 fF
     - 0.521
   * - read
     - 4.913
The read energy misses its limit and stands on signoff/pending with the attempts of the
design notes. On the schematic slice with estimated wire the read took 3.83 pJ (CI run of
f8d0310): the drawn slice's longer detector delay keeps each amplifier on longer (design
notes, the macro on the drawn slice). The lower trip (vhl_sel 0) keeps each amplifier on a
little longer than the upper one, so a read costs 0.094 pJ more there than at vhl_sel 1.

Sense energy
~~~~~~~~~~~~

The sense bench books one slice's amplifier and detector on the sense supply and sets beside
it a held-on baseline: the same amplifier with its pd gate tied to vdd and se held through
the clock-high half, carrying the wire that the extraction gives the drawn slice's outputs,
mirrors and se, and sharing the data lines. At 50 MHz the power-down slice takes 0.528 pJ
a read against 0.559 pJ at vhl_sel 0 (94.6%), and 0.511 against 0.561 pJ at
vhl_sel 1 (91.0%), against the stretch limit of 40% (sense bench, extracted, CI run of
b1be74e). The plot below sweeps the clock period from 15 to 100 ns at tt (``make sense-sweep`` on
commit b634686, extracted). The power-down slice takes 0.528 to 0.529 pJ a read at every
period, because it turns itself off, while the held-on baseline grows with the high phase,
from 0.431 pJ at 15 ns to 2.608 pJ at 100 ns. The ratio is 122.6% at 15 ns, 94.6% at 20 ns,
49.3% at 40 ns and 20.3% at 100 ns, so the power-down pays below about 20 MHz on the drawn
slice.

.. image:: plots/sense_energy.png

Idle current
~~~~~~~~~~~~

These figures are those of the previous circuit (replica thresholds, extracted slice). The
idle bench ramps the supply, writes and reads word 63, then stops the clock low with the
macro deselected and reads the supply current over the last 20 ns of a 600 ns tail. The 20
ns before read within 1% of it at every corner, so the macro has settled (``make idle`` on
commit 97be2e6, extracted, maximum step 100 ps). Runs of the same bench at tt with a maximum
step of 300 ps and 1 ns read 1.6% and 2.2% lower.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - corner
     - idle current (uA)
     - the 20 ns before, above the last 20 ns (%)
   * - tt
     - 0.040
     - 0.66
   * - ss_cold
     - 0.012
     - 0.55
   * - ff_hot
     - 10.46
     - 0.00
   * - fs_cold
     - 0.014
     - 0.85
   * - sf_hot
     - 0.441
     - 0.07

Current after power-down
~~~~~~~~~~~~~~~~~~~~~~~~

Each amplifier draws 0.52 uA (vhl_sel 0) and 0.48 uA (vhl_sel 1) from its sense supply
3 ns after its pd falls at ff_hot (column bench, extracted, CI run of b1be74e), against a limit
of 0.5 uA; on the schematic slice with estimated wire it drew 0.40 and 0.37 uA (CI run of
f8d0310). At the slow crossings se falls about 1 ns after pd, so that window holds the
outputs' reset (README, Crossings).

Sense amplifier
---------------

Offset
~~~~~~

The input offset is set by the lvt mirror more than by the pair. The offset bench refers
each device's threshold spread to the input through the measured gm ratio of mirror to
pair. Each pair device (W=2 L=0.5) adds 2.38 mV at every corner. Each mirror device (W=4
L=1) adds 3.61 mV at tt, 5.45 mV at ss_cold and 5.29 mV at sf_hot, and only 2.5 to 2.9 mV
at fs_cold and ff_hot. At ss_cold and sf_hot the pair works at the edge of triode at
balance (vds_margin_v -0.11 and -0.16 V), so its gm falls and the gm ratio rises to 1.11
and 1.08, against 0.50 to 0.73 elsewhere. The tail current sets that margin, because it
sets the source-gate voltage of the mirror. A narrower mirror or a larger tail current
therefore costs offset at the slow corners first.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - corner
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_hot
   * - sigma of 50 seeds (mV)
     - 8.10
     - 9.84
     - 7.63
     - 7.45
     - 9.68
   * - one mirror device's share (mV)
     - 3.61
     - 5.45
     - 2.86
     - 2.48
     - 5.29
   * - gm ratio, mirror to pair
     - 0.73
     - 1.11
     - 0.58
     - 0.50
     - 1.08

The sigmas come from the 50-seed runs of the CI run (schematic, because the offset row is a
schematic Monte Carlo), and the shares and gm ratios from the same bench's run without
mismatch at each corner of the CI run. The limit is 12 mV at every corner.

.. image:: plots/offset_histogram.png

The offsets of the 50 fixed-seed samples at each corner (CI run, schematic).

Noise
~~~~~

An estimate of the amplifier's input-referred noise, from a linearised .noise analysis of
the schematic amplifier biased as at the start of a read (se and pd high, both data lines
at vdd, the outputs at their balance point), integrated from 1 Hz to 206.7 MHz. The upper
end is 1/(2 pi tau) of the shortest resolve delay that the slice has shown (0.77 ns at
ff_hot, on the slice drawn for the previous detector), so the band is the widest of any
corner. ngspice has no periodic noise analysis and its devices are silent in transient, so
this is not a simulation of the clocked circuit, and no row judges it (``make noise`` on
commit 152b0a5, schematic amplifier with the long always-on tail over the se switch). The
offset sigma is that of the CI run.

.. list-table::
   :header-rows: 1
   :widths: 20 25 30 25

   * - corner
     - input noise (mV rms)
     - white density at 206.7 MHz (nV/rtHz)
     - offset sigma (mV)
   * - tt
     - 0.318
     - 20.2
     - 8.10
   * - ss_cold
     - 0.435
     - 28.9
     - 9.84

The noise is about 4% of the offset sigma, so the offset sets the split that the amplifier
needs.

Power-on self-test
------------------

rtl/post.sv sits between the system and the macro's pins. After reset it writes a
checkerboard to all 64 words and reads it back, then writes and reads its inverse, one
access a cycle with vhl_sel at 1. On any read error it repeats the whole test with vhl_sel
at 0. It then holds vhl_sel, raises post_done, and passes the user's pins to the macro.
post_fail rises with post_done when the test also failed at vhl_sel 0. The checkerboard
word is 0000 or 1111 from addr[2] xor addr[0], which alternates the cells of every row and
column of the array.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 60

   * - port
     - direction
     - width
     - function
   * - clk
     - input
     - 1
     - The macro's clock.
   * - rst_n
     - input
     - 1
     - Active low. Asserting it clears the block at once, and its release passes two
       flip-flops on clk.
   * - user_csb, user_web
     - input
     - 1 each
     - The system's chip select and write enable, ignored until post_done.
   * - user_addr
     - input
     - 6
     - The system's address, ignored until post_done.
   * - user_din
     - input
     - 4
     - The system's write data, ignored until post_done.
   * - macro_csb, macro_web, macro_addr, macro_din
     - output
     - 1, 1, 6, 4
     - To the macro: the test's accesses until post_done, then the user's pins through a
       multiplexer.
   * - macro_vhl_sel
     - output
     - 1
     - To the macro's vhl_sel, registered. 1 from reset, 0 after a failed first test,
       held once post_done is high.
   * - macro_dout
     - input
     - 4
     - From the macro's dout, compared during the test. The system reads dout from the
       macro directly.
   * - post_done
     - output
     - 1
     - High from the end of the test until reset.
   * - post_fail
     - output
     - 1
     - High with post_done when the test failed at both vhl_sel values.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - state
     - macro pins
     - next
   * - IDLE
     - csb high
     - WRITE, one cycle after reset is released
   * - WRITE
     - csb and web low, the checkerboard word or its inverse
     - READ after word 63
   * - READ
     - csb low, web high. dout is compared at the second rising edge after the command.
     - WRITE for the inverse after the first pass, SETTLE after the second
   * - SETTLE
     - csb high, while the last read is compared
     - DECIDE
   * - DECIDE
     - csb high
     - On an error with vhl_sel at 1: vhl_sel 0 and WRITE. Otherwise post_fail takes the
       error and post_done rises: DONE.
   * - DONE
     - the user's pins
     - DONE

A test takes 258 cycles, and post_done rises 261 cycles after rst_n is released (5.2 us at
50 MHz), or 519 cycles (10.4 us) with the fall-back. A read command leaves the block at one
rising edge, the macro captures it at the next, and dout is compared at the edge after
that, so a read has a whole cycle. An unknown dout bit counts as an error.

The block's bench (benches/post_tb.sv, Icarus, around the real-number model) runs nine
cases: no failing detector; the upper pair failing on every bit and on each bit alone; the
lower pair failing; both failing; and the upper pair failing on one bit with the lower pair
on another. A failing detector is one whose delay is set in the model below the output
delay, so its reads keep their old bit. The bench checks every command of the test, the
final vhl_sel, post_done and post_fail, and after the hand-over writes and reads all 64
words through the user's pins. It found no failed check in 4589, and the reset test found no
unknown output bit in 631 samples of 15 (``signoff sim signoff/rutsa.toml post`` on the CI
run, model).

The block goes through the kit's stock OpenROAD flow on sky130hd by flow/run.tcl, repaired
at ss_n40C_1v60 and ff_100C_1v95 with a hold margin of 0.1 ns, and is then timed one corner
at a time on the routed database with its extracted parasitics, a propagated clock, a
derate of 0.95 early and 1.05 late, and a 20 ns clock. The constraints give the macro's
pins 0.2 ns of setup and dout 5.0 ns after clk.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure (flow bench, CI run)
     - slow corner
     - fast corner
   * - worst setup slack (ns)
     - 12.666
     - 14.338
   * - worst hold slack (ns)
     - 0.161
     - 0.126
   * - routing, DRC and antenna violations and unrouted nets
     - 0
     -

Yosys maps the block without ABC to 84 cells, 21 of them flip-flops, and the routed block
reports 1449 um2 of cells at 47% utilisation (flow bench, CI run).

Real-number model
-----------------

model/rutsa.sv is a real-number SystemVerilog model of the macro with its ports. Reads
return the stored word and writes store it. The access time and the fall of pd are

.. code-block:: text

    t_acc = t_dec + c_bl * split / i_cell + t_resolve + t_out
    t_pd  = t_dec + c_bl * split / i_cell + t_resolve + t_det(vhl_sel)

A read whose pd falls before its dout is valid (t_det < t_out + t_valid) leaves that dout
bit at its previous value, and each bit may be given a detector delay of its own. The
parameters are read as plusargs. The model bench measures them in block runs at each corner,
at the corner's own temperature: t_dec from clk to the far local wordline, wl15_3 of word 63,
in the input, control and decoder fixture; i_cell from one cell reading into a precharged column; c_bl as the charge
through the reading cell over the 100 mV split of the data line, with the extracted column
mux, write driver and dout latch on it; t_resolve, t_out, t_valid and both detector delays
from the extracted slice with its se, wordline and column select driven by the control and
decoders. The bench then simulates the transistor macro on six accesses of word 63 with the
readwrite bench's deck and checker, runs the model in Icarus, and prints the error.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - corner
     - t_dec (ns)
     - c_bl (fF)
     - i_cell (uA)
     - t_resolve (ns)
     - t_out (ns)
     - model (ns)
     - transistors (ns)
     - error (%)
   * - tt
     - 0.688
     - 49.8
     - 69.3
     - 0.976
     - 0.743
     - 2.478
     - 2.571
     - 3.6
   * - ss_cold
     - 1.084
     - 51.9
     - 39.8
     - 1.274
     - 1.138
     - 3.627
     - 3.808
     - 4.8
   * - ff_hot
     - 0.521
     - 47.2
     - 98.6
     - 0.875
     - 0.550
     - 1.994
     - 2.089
     - 4.5
   * - fs_cold
     - 0.839
     - 48.3
     - 52.5
     - 1.192
     - 0.953
     - 3.075
     - 3.240
     - 5.1
   * - sf_hot
     - 0.612
     - 49.1
     - 91.4
     - 0.903
     - 0.642
     - 2.212
     - 2.294
     - 3.6

Figures from the model bench of the CI run (parameters from extracted and schematic block
runs, transistor access extracted). The limit on the error is 10% at every corner. The model
reads 3.6 to 5.1% short. It runs once with each vhl_sel value and prints pd for both pairs
(pd_model_ns and pd_model_upper_ns): at tt pd falls 3.85 ns after clk with the lower pair
and 3.71 ns with the upper one, from detector delays of 2.12 and 1.97 ns. The model's access
time does not depend on vhl_sel, and the transistors read within 10 ps of each other at the
two values.

Layout
------

.. image:: plots/slice_layout.png

The sense slice as drawn by layout/slice.tcl: four column-mux cells, the two amplifier
halves with their common-centroid input pairs and mirrors, the two Schmitt buffers and the
detector, 16.00 by 47.62 um at the pitch of four columns. It passes Magic's full DRC, the
kit's KLayout DRC and netgen LVS against the schematic slice without its wire estimates
(`signoff run -j 2 signoff/slice.toml` on commit 69bbf5b). The macro's benches still
simulate the schematic slice with estimated wire. The plot comes from `make slice_plot` on the
same commit.

Read of word 63
---------------

.. image:: plots/read_word63_tt.png

A read of word 63 at tt, the second read of word 63 in the readwrite bench of the CI run
(clock edge at 290 ns, dout3 rising, extracted). The far local wordline wl15_3 rises 0.72 ns
after clk, dlb3 falls through half the supply 1.07 ns after clk, sa_outb3 falls, and dout3
rises 2.58 ns after clk. sa_outb3 then falls on towards vss until its Schmitt buffer trips,
and pd3 falls 3.99 ns after clk; the outputs are reset when se falls, and the wordline
falls 4.86 ns after clk once all four pd are low. The data line that the cell pulls down
stays low until the precharge of the low phase.
