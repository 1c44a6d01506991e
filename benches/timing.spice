* fixture of the setup and hold search: the 13 input latches, the control and both
* decoders with every wordline loaded as a row; the array, slices and write drivers are
* left out and their loads on the control's nets are capacitance

vground vss 0 0

* input latches, as in the macro
xlcs vdd vss lat_en lat_enb csb cs_b input_latch
xlwe vdd vss lat_en lat_enb web we_b input_latch
xla0 vdd vss lat_en lat_enb addr0 a0 input_latch
xla1 vdd vss lat_en lat_enb addr1 a1 input_latch
xla2 vdd vss lat_en lat_enb addr2 a2 input_latch
xla3 vdd vss lat_en lat_enb addr3 a3 input_latch
xla4 vdd vss lat_en lat_enb addr4 a4 input_latch
xla5 vdd vss lat_en lat_enb addr5 a5 input_latch
xld0 vdd vss lat_en lat_enb din0 d0 input_latch
xld1 vdd vss lat_en lat_enb din1 d1 input_latch
xld2 vdd vss lat_en lat_enb din2 d2 input_latch
xld3 vdd vss lat_en lat_enb din3 d3 input_latch
xlvs vdd vss lat_en lat_enb vhl_sel vhl input_latch

* control; no amplifier fires, so every access ends at the clock fall
xctl vdd vss vdd vdd vdd vdd vdd vdd clk cs_b we_b dwl pre_b vdd vdd vdd vdd pre_b lat_en lat_enb wlen se wdrv control
xrow vdd vss a2 a3 a4 a5 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl row_decoder
xcol vdd vss a0 a1 wlen csel0 csel1 csel2 csel3 col_decoder

* row 15 carries a row's access devices and wire; the others, which only have to stay
* low or rise once, carry the same 21 fF as capacitance to keep the search short
xload15 vdd vss wl15 dummy_row
cload0 wl0 vss 21f
cload1 wl1 vss 21f
cload2 wl2 vss 21f
cload3 wl3 vss 21f
cload4 wl4 vss 21f
cload5 wl5 vss 21f
cload6 wl6 vss 21f
cload7 wl7 vss 21f
cload8 wl8 vss 21f
cload9 wl9 vss 21f
cload10 wl10 vss 21f
cload11 wl11 vss 21f
cload12 wl12 vss 21f
cload13 wl13 vss 21f
cload14 wl14 vss 21f

* the array's, slices' and write drivers' gates on the shared nets, with their wires
cpre pre_b vss 60f
cse se vss 35f
cwdrv wdrv vss 25f
ccsel0 csel0 vss 20f
ccsel1 csel1 vss 20f
ccsel2 csel2 vss 20f
ccsel3 csel3 vss 20f
clat lat_en vss 12f
clatb lat_enb vss 12f
cvhl vhl vss 10f
cd0 d0 vss 2f
cd1 d1 vss 2f
cd2 d2 vss 2f
cd3 d3 vss 2f
