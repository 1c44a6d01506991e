* fixture of the setup and hold search: the 13 input latches, the control and both
* decoders with every local wordline loaded; the array, slices and write drivers are
* left out and their loads on the control's and decoders' nets are capacitance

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
xrow vdd vdd vss a2 a3 a4 a5 csel0_b csel1_b csel2_b csel3_b dsel_b
+ wl0_0 wl0_1 wl0_2 wl0_3 wl1_0 wl1_1 wl1_2 wl1_3
+ wl2_0 wl2_1 wl2_2 wl2_3 wl3_0 wl3_1 wl3_2 wl3_3
+ wl4_0 wl4_1 wl4_2 wl4_3 wl5_0 wl5_1 wl5_2 wl5_3
+ wl6_0 wl6_1 wl6_2 wl6_3 wl7_0 wl7_1 wl7_2 wl7_3
+ wl8_0 wl8_1 wl8_2 wl8_3 wl9_0 wl9_1 wl9_2 wl9_3
+ wl10_0 wl10_1 wl10_2 wl10_3 wl11_0 wl11_1 wl11_2 wl11_3
+ wl12_0 wl12_1 wl12_2 wl12_3 wl13_0 wl13_1 wl13_2 wl13_3
+ wl14_0 wl14_1 wl14_2 wl14_3 wl15_0 wl15_1 wl15_2 wl15_3
+ dwl row_decoder
xcol vdd vdd vss a0 a1 wlen pre_b csel0_b csel1_b csel2_b csel3_b dsel_b
+ csel0 csel1 csel2 csel3 pre0_b pre1_b pre2_b pre3_b col_decoder

* row 15's local wordlines carry their access devices and wire; the others, which only
* have to stay low or rise once, carry the same 10 fF as capacitance to keep the search short
xload15_0 vdd vss wl15_0 dummy_row
xload15_1 vdd vss wl15_1 dummy_row
xload15_2 vdd vss wl15_2 dummy_row
xload15_3 vdd vss wl15_3 dummy_row
cload0_0 wl0_0 vss 10f
cload0_1 wl0_1 vss 10f
cload0_2 wl0_2 vss 10f
cload0_3 wl0_3 vss 10f
cload1_0 wl1_0 vss 10f
cload1_1 wl1_1 vss 10f
cload1_2 wl1_2 vss 10f
cload1_3 wl1_3 vss 10f
cload2_0 wl2_0 vss 10f
cload2_1 wl2_1 vss 10f
cload2_2 wl2_2 vss 10f
cload2_3 wl2_3 vss 10f
cload3_0 wl3_0 vss 10f
cload3_1 wl3_1 vss 10f
cload3_2 wl3_2 vss 10f
cload3_3 wl3_3 vss 10f
cload4_0 wl4_0 vss 10f
cload4_1 wl4_1 vss 10f
cload4_2 wl4_2 vss 10f
cload4_3 wl4_3 vss 10f
cload5_0 wl5_0 vss 10f
cload5_1 wl5_1 vss 10f
cload5_2 wl5_2 vss 10f
cload5_3 wl5_3 vss 10f
cload6_0 wl6_0 vss 10f
cload6_1 wl6_1 vss 10f
cload6_2 wl6_2 vss 10f
cload6_3 wl6_3 vss 10f
cload7_0 wl7_0 vss 10f
cload7_1 wl7_1 vss 10f
cload7_2 wl7_2 vss 10f
cload7_3 wl7_3 vss 10f
cload8_0 wl8_0 vss 10f
cload8_1 wl8_1 vss 10f
cload8_2 wl8_2 vss 10f
cload8_3 wl8_3 vss 10f
cload9_0 wl9_0 vss 10f
cload9_1 wl9_1 vss 10f
cload9_2 wl9_2 vss 10f
cload9_3 wl9_3 vss 10f
cload10_0 wl10_0 vss 10f
cload10_1 wl10_1 vss 10f
cload10_2 wl10_2 vss 10f
cload10_3 wl10_3 vss 10f
cload11_0 wl11_0 vss 10f
cload11_1 wl11_1 vss 10f
cload11_2 wl11_2 vss 10f
cload11_3 wl11_3 vss 10f
cload12_0 wl12_0 vss 10f
cload12_1 wl12_1 vss 10f
cload12_2 wl12_2 vss 10f
cload12_3 wl12_3 vss 10f
cload13_0 wl13_0 vss 10f
cload13_1 wl13_1 vss 10f
cload13_2 wl13_2 vss 10f
cload13_3 wl13_3 vss 10f
cload14_0 wl14_0 vss 10f
cload14_1 wl14_1 vss 10f
cload14_2 wl14_2 vss 10f
cload14_3 wl14_3 vss 10f

* the array's, slices' and write drivers' gates on the shared nets, with their wires
cpre pre_b vss 16f
cpre0 pre0_b vss 12f
cpre1 pre1_b vss 12f
cpre2 pre2_b vss 12f
cpre3 pre3_b vss 12f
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
