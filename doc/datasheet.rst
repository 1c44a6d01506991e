rutsa datasheet
===============

rutsa is a 64-word by 4-bit synchronous SRAM macro on SKY130 for register files. It runs
from one supply of 1.62 to 1.98 V over -40 to 105 C and is clocked at up to 50 MHz. A read
is started by the rising clock edge and is ended by its own sense amplifiers, which cut
their current once their outputs have swung.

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
     - 1 selects the upper threshold pair of the detectors (earlier power-down, less
       energy), 0 the lower pair (later power-down, more margin).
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

In a read, pre_b rises, wlen rises from the far end of the pre_b wire, and the addressed
wordline and column select rise with se. The selected cells discharge one bitline of
each column, the split reaches the data lines through the column mux, and one output of
each amplifier falls. Its data gate sets the dout latch, and later the selected Schmitt
buffer trips and the detector pulls pd low. pd cuts the amplifier's tails, closes its
threshold gates and resets its outputs, mirror nodes and tail nodes to vdd, where the
tails stay until the next read. When all four pd are low, fb sets the done
latch, which ends wlen, the wordline, the column select and se. A clock high phase gives
exactly one access. A write drives one data line of each bit low through the column mux
for the high phase and ends at the clock fall.

Figures
-------

The figures are simulated on transistors from the schematic netlists, with junction areas
and estimated wire loads and no block extracted yet. Those of the present sizing come from
single runs of the benches named in the last column, made with the sign-off command's
simulation of one bench and corner (signoff sim). The idle current after start-up is still
the figure of the CI run of commit 737a47b, made on the first sizing of the sense slice.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 22 10 14

   * - figure
     - tt
     - worst
     - where
     - limit
     - bench
   * - access time, clk 50% to dout 50%, 20 fF (ns)
     - 2.51
     - 4.25
     - ss_cold at 105 C
     - 5.0
     - readwrite
   * - clk to wlen (ns)
     - 0.32
     - 0.47
     - ss_cold at 105 C
     -
     - readwrite
   * - clk to far-end wordline 50% (ns)
     - 0.45
     - 0.68
     - ss_cold at 105 C
     -
     - readwrite
   * - clk to 100 mV on the data lines (ns)
     - 0.54
     - 0.83
     - ss_cold at 105 C
     -
     - readwrite
   * - clk to the falling output at 0.4 vdd (ns)
     - 1.52
     - 2.64
     - ss_cold at 105 C
     -
     - readwrite
   * - pd after dout valid (ps)
     - 875
     - 491
     - ff, 1.98 V, -40 C, vhl_sel 1
     - at least 200
     - column
   * - pd after dout valid, 30 seeds (ps)
     -
     - 884
     - ss_cold, vhl_sel 1, seed 9
     - at least 200
     - column
   * - read energy at 50 MHz (pJ)
     - 4.08
     -
     - tt, vhl_sel 0
     - 3.0 (missed)
     - energy
   * - sense energy, amplifier and detector, a read (pJ)
     - 0.376
     -
     - tt, vhl_sel 0
     -
     - sense
   * - sense supply 3 ns after pd (uA)
     - 0.089
     - 0.289
     - ff_hot, vhl_sel 1
     - 0.5
     - column
   * - amplifier offset sigma, 50 seeds (mV)
     - 7.95
     - 10.02
     - ss_cold
     - 12
     - offset
   * - idle supply current after start-up (uA)
     - 0.19
     -
     - tt
     -
     - startup, first sizing

The stage times are those of the first timed read of word 63 in the readwrite bench at
vhl_sel 0. The readwrite figures of the present sizing were run at tt, ss_cold and fs_cold
only, at both temperatures, so their worst is the worst of those three corners. The worst corner of pd after dout is the fastest point of the range, which the
column bench reaches as ff_hot at -40 C.

Offset
------

The input offset is set by the lvt mirror more than by the pair. The offset bench refers
each device's threshold spread to the input through the measured gm ratio of mirror to
pair. Each pair device (W=2 L=0.5) adds 2.38 mV at every corner. Each mirror device (W=3
L=1) adds 3.28 mV at tt, 5.47 mV at ss_cold and 4.87 mV at sf_hot, and only 2.5 to
2.6 mV at fs_cold and ff_hot. At ss_cold and sf_hot the pair works at the edge of triode
at balance (vds_margin_v -0.095 and -0.126 V), so its gm falls and the gm ratio rises to
0.96 and 0.86, against 0.44 to 0.47 where the pair is saturated. The tail current sets that
margin, because it sets the source-gate voltage of the mirror. A narrower mirror or a
larger tail current therefore costs offset at the slow corners first.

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
     - 7.95
     - 10.02
     - 7.56
     - 7.50
     - 9.36
   * - one mirror device's share (mV)
     - 3.28
     - 5.47
     - 2.64
     - 2.52
     - 4.87
   * - gm ratio, mirror to pair
     - 0.58
     - 0.96
     - 0.47
     - 0.44
     - 0.86

The shares and gm ratios come from the offset bench without mismatch, the sigmas from its
50-seed runs.

After the control changes of commit bae1e6f, the energy bench at tt gives 4.44 pJ a read
with vhl_sel at 0 and 4.13 pJ with it at 1. At vhl_sel 0 the array takes 0.58 pJ, the
control, input latches and decoders 1.17 pJ, the slices 2.10 pJ, the write drivers with
the data-line precharge 0.19 pJ and the dout latches 0.40 pJ. The latches open 405 ps or
more after the far-end wordline has fallen after a write, at every corner and both vhl_sel
values (column bench, same commit), and 504 ps after it in a whole-macro run of the
readwrite sequence at tt. The smaller drivers cost access time: the readwrite bench on the
same commit reads word 63 in 2.28 ns at tt, 3.14 ns at ss_cold and 3.59 ns at ss_cold
with 105 C (vhl_sel 0), against 1.94 ns at tt and 3.19 ns at ss_cold with 105 C before.

Input timing
------------

Setup and hold are found by ``make setup-hold``, which drives every pin from a
sky130_fd_sc_hd__dfxtp_1 and bisects the lead of the flops' clock over clk to 10 ps, in a
fixture of the 13 input latches, the control and both decoders (benches/timing.spice). A
run passes when every cycle latches its access's pins and raises exactly its wordline and
column select. The times are those of the data pins' 50% crossings against clk's in the
last passing run, and the lead is that of the flops' clock pin over clk. Figures are from
``make setup-hold`` on commit bae1e6f, simulated on transistors from the schematic
netlists, in 41 minutes of one-thread runs over the five corners. The setup times are
short because wlen rises about 0.3 ns after clk at tt, and the decode may settle in that
time. They judge the decode only: a pin that arrives at the setup limit can delay the
wordline, and with it the access.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - corner
     - setup (ps)
     - hold (ps)
     - flops' clock lead at the hold limit, at the pins (ps)
   * - tt
     - 73
     - -56
     - 222
   * - ss_cold
     - 169
     - -113
     - 434
   * - ff_hot
     - 43
     - -11
     - 145
   * - fs_cold
     - 98
     - -51
     - 292
   * - sf_hot
     - 58
     - -39
     - 187

With every pin from such a flop whose clock pin leads clk's by 102 to 114 ps, a short
write and read sequence in which the pins change just after every edge reads no bit wrong
and raises no wrong wordline at every corner (hold bench on commit 85f4f92).

Read of word 63
---------------

.. image:: plots/read_word63_tt.png

A read of word 63 at tt, the last read of the readwrite bench in the CI run of commit
737a47b, on the first sizing of the sense slice (clock edge at 350 ns, dout3 rising), typed out by doc/plots/read_word63.py from the bench's
waveform file. The far-end wordline rises 0.45 ns after clk, dlb3 falls, sa_outb3 falls
to its tail node and on towards vss, and dout3 rises 1.94 ns after clk. pd3 falls 1.7 ns
after dout3 has settled, the amplifier outputs are reset to vdd, and the NOR of the four
pd ends the wordline and se. The data line that stays high sags by about 0.3 V while the
other half's tail collapses (design notes). With the present sizing the same read is
slower, dout3 at 2.41 ns and the falling output at 0.4 vdd at 1.52 ns after clk
(readwrite bench at tt); the plot has not been redrawn.
