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
threshold gates and resets its outputs to vdd. When all four pd are low, fb sets the done
latch, which ends wlen, the wordline, the column select and se. A clock high phase gives
exactly one access. A write drives one data line of each bit low through the column mux
for the high phase and ends at the clock fall.

Figures
-------

All figures are from the CI run of commit 737a47b on 2026-12-25, simulated on transistors
from the schematic netlists, with no block extracted yet.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 20 16

   * - figure
     - tt
     - worst
     - where
     - limit
   * - access time, clk 50% to dout 50%, 20 fF (ns)
     - 1.94
     - 3.19
     - ss_cold at 105 C
     - 5.0
   * - clk to wlen (ns)
     - 0.32
     - 0.47
     - ss_cold at 105 C
     -
   * - clk to far-end wordline 50% (ns)
     - 0.45
     - 0.68
     - ss_cold at 105 C
     -
   * - clk to 100 mV on the data lines (ns)
     - 0.54
     - 0.82
     - ss_cold at 105 C
     -
   * - clk to the falling output at 0.4 vdd (ns)
     - 1.06
     - 1.74
     - ss_cold at 105 C
     -
   * - pd after dout valid (ps)
     - 772
     - 463
     - ff, 1.98 V, -40 C, vhl_sel 1
     - at least 200
   * - read energy at 50 MHz (pJ)
     - 4.60
     -
     - tt
     - 3.0 (missed)
   * - sense supply 3 ns after pd (uA)
     - 0.36
     - 0.81
     - ff_hot
     - 0.5 (missed)
   * - amplifier offset sigma, 50 seeds (mV)
     - 8.5
     - 10.6
     - ss_cold
     - 12
   * - idle supply current after start-up (uA)
     - 0.19
     -
     - tt
     -

The stage times are those of the first timed read of word 63 in the readwrite bench.
The access time at tt with vhl_sel at 1 is 1.94 ns as well, because the detector acts
only after dout has switched.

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

A read of word 63 at tt, the last read of the readwrite bench in the same CI run (clock
edge at 350 ns, dout3 rising), typed out by doc/plots/read_word63.py from the bench's
waveform file. The far-end wordline rises 0.45 ns after clk, dlb3 falls, sa_outb3 falls
to its tail node and on towards vss, and dout3 rises 1.94 ns after clk. pd3 falls 1.7 ns
after dout3 has settled, the amplifier outputs are reset to vdd, and the NOR of the four
pd ends the wordline and se. The data line that stays high sags by about 0.3 V while the
other half's tail collapses (design notes).
