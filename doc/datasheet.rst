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
wordline is off, so the row and column decode settle in the low phase. The setup time to
the rising edge therefore includes the decode. The latches close at the rising edge and
reopen only after the dummy wordline at the far end of the array has fallen, so a
changing address or din never reaches a row that is still on. Inputs may change from
the clock fall onwards and from 1 ns after the rising edge; the benches drive them so.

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

FIGURES

Read of word 63
---------------

.. image:: plots/read_word63_tt.png

PLOT_CAPTION
