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

The figures come from the CI run of commit ab1e100 (make test on a clean clone), in which
every bench simulates the sense slice extracted from its layout inside a schematic array,
control and decoders with junction areas and estimated wire loads. The offset is that of
the schematic amplifier alone. The stage times are those of the first timed read of word
63 in the readwrite bench at vhl_sel 0, and the worst corner of pd after dout is the
fastest point of the range, which the column bench reaches as ff_hot at -40 C.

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
     - 3.03
     - 4.91
     - ss_cold at 105 C
     - 5.0
     - readwrite
   * - clk to wlen (ns)
     - 0.47
     - 0.68
     - ss_cold at 105 C
     -
     - readwrite
   * - clk to far-end wordline 50% (ns)
     - 0.64
     - 0.93
     - ss_cold at 105 C
     -
     - readwrite
   * - clk to 100 mV on the data lines (ns)
     - 0.80
     - 1.22
     - ss_cold at 105 C
     -
     - readwrite
   * - clk to the falling output at 0.4 vdd (ns)
     - 2.16
     - 3.49
     - ss_cold at 105 C
     -
     - readwrite
   * - pd after dout valid (ps)
     - 2570
     - 1626
     - ff, 1.98 V, -40 C, vhl_sel 1
     - at least 200
     - column
   * - pd after dout valid, 30 seeds (ps)
     -
     - 3358
     - ss_cold, vhl_sel 1, seed 24
     - at least 200
     - column
   * - latches open after the far wordline is off (ps)
     - 583
     - 418
     - ff_hot, vhl_sel 0
     - at least 0
     - column
   * - read energy at 50 MHz (pJ)
     - 7.65
     -
     - tt, vhl_sel 1
     - 3.0 (missed)
     - energy
   * - amplifier, thresholds and detector, a read (pJ)
     - 1.09
     -
     - tt, vhl_sel 1
     -
     - sense
   * - held-on baseline amplifier, no wiring, a read (pJ)
     - 0.60
     -
     - tt, vhl_sel 1
     -
     - sense
   * - sense supply 3 ns after pd (uA)
     -
     - 0.74
     - ff_hot
     - 0.5 (missed)
     - column
   * - pd's highest level while latched (V)
     - 0.065
     - 0.081
     - sf_hot, vhl_sel 0
     - 0.18
     - column
   * - amplifier offset sigma, 50 seeds (mV)
     - 8.32
     - 10.28
     - ss_cold
     - 12
     - offset
   * - idle supply current after start-up (uA)
     - 0.32
     -
     - tt
     -
     - startup

At vhl_sel 1 a read at tt splits as 0.75 pJ for the array, 1.56 pJ for the control, input
latches and decoders (0.54 pJ of it on se), 4.60 pJ for the four slices, 0.40 pJ for the
write drivers with the data-line precharge and 0.34 pJ for the dout latches. On the
schematic slice, with half the tail current and the smaller se driver of the energy work,
the read cost 3.93 pJ. The held-on baseline of the sense bench is an amplifier instance
with no drawn wiring, so the ratio of the two, 186% at vhl_sel 0 and 183% at vhl_sel 1,
overstates what the power-down saves against it.

Offset
------

The input offset is set by the lvt mirror more than by the pair. The offset bench refers
each device's threshold spread to the input through the measured gm ratio of mirror to
pair. Each pair device (W=2 L=0.5) adds 2.38 mV at every corner. Each mirror device (W=4
L=1) adds 3.97 mV at tt, 5.90 mV at ss_cold and 5.67 mV at sf_hot, and only 2.6 to
3.1 mV at fs_cold and ff_hot. At ss_cold and sf_hot the pair works at the edge of triode
at balance (vds_margin_v -0.12 and -0.18 V), so its gm falls and the gm ratio rises to
1.20 and 1.15, against 0.52 to 0.63 where the pair is near saturation. The tail current
sets that margin, because it sets the source-gate voltage of the mirror. A narrower mirror
or a larger tail current therefore costs offset at the slow corners first.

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
     - 8.32
     - 10.28
     - 7.73
     - 7.48
     - 10.05
   * - one mirror device's share (mV)
     - 3.97
     - 5.90
     - 3.08
     - 2.57
     - 5.67
   * - gm ratio, mirror to pair
     - 0.81
     - 1.20
     - 0.63
     - 0.52
     - 1.15

The sigmas come from the 50-seed runs of the CI run of commit ab1e100, which gave the same
figures as that of e4b13d9, and the shares and gm ratios from the offset bench without
mismatch on the circuit of e4b13d9, whose pair, mirror and tail are unchanged (signoff sim,
one run a corner). The amplifier is the schematic one, because the offset row is a schematic Monte
Carlo.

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

A read of word 63 at tt, the second read of word 63 in the readwrite bench of the CI run of
commit e4b13d9 (clock edge at 290 ns, dout3 rising), drawn by doc/plots/read_word63.py from
the bench's waveform file, with the sense slice extracted. The far-end wordline rises
0.64 ns after clk, dlb3 falls, sa_outb3 falls to its tail node and on towards vss, and
dout3 rises 3.01 ns after clk. sa_outb3 then drifts down on the tail current through its
drawn wiring until the lower threshold of the selected pair is reached, so pd3 falls only
about 6.8 ns after clk, after which the outputs are reset and the NOR of the four pd ends
the wordline and se. The amplifier stays on for that whole time, which is where the read
energy goes (design notes).
