* typed out by tcl/netlists.tcl
* wire capacitors scale with wire_scale, set by the wire corners of make crossings
.param wire_scale=1
.subckt array vdd vss pre0_b pre1_b pre2_b pre3_b
+ wl0_0 wl0_1 wl0_2 wl0_3 wl1_0 wl1_1 wl1_2 wl1_3
+ wl2_0 wl2_1 wl2_2 wl2_3 wl3_0 wl3_1 wl3_2 wl3_3
+ wl4_0 wl4_1 wl4_2 wl4_3 wl5_0 wl5_1 wl5_2 wl5_3
+ wl6_0 wl6_1 wl6_2 wl6_3 wl7_0 wl7_1 wl7_2 wl7_3
+ wl8_0 wl8_1 wl8_2 wl8_3 wl9_0 wl9_1 wl9_2 wl9_3
+ wl10_0 wl10_1 wl10_2 wl10_3 wl11_0 wl11_1 wl11_2 wl11_3
+ wl12_0 wl12_1 wl12_2 wl12_3 wl13_0 wl13_1 wl13_2 wl13_3
+ wl14_0 wl14_1 wl14_2 wl14_3 wl15_0 wl15_1 wl15_2 wl15_3
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15

* columns, bl0 next to the row drivers; column j sits at position j mod 4
xcolumn0 vdd vss pre0_b wl0_0 wl1_0 wl2_0 wl3_0 wl4_0 wl5_0 wl6_0 wl7_0 wl8_0 wl9_0 wl10_0 wl11_0 wl12_0 wl13_0 wl14_0 wl15_0 bl0 blb0 column
xcolumn1 vdd vss pre1_b wl0_1 wl1_1 wl2_1 wl3_1 wl4_1 wl5_1 wl6_1 wl7_1 wl8_1 wl9_1 wl10_1 wl11_1 wl12_1 wl13_1 wl14_1 wl15_1 bl1 blb1 column
xcolumn2 vdd vss pre2_b wl0_2 wl1_2 wl2_2 wl3_2 wl4_2 wl5_2 wl6_2 wl7_2 wl8_2 wl9_2 wl10_2 wl11_2 wl12_2 wl13_2 wl14_2 wl15_2 bl2 blb2 column
xcolumn3 vdd vss pre3_b wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3 wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3 bl3 blb3 column
xcolumn4 vdd vss pre0_b wl0_0 wl1_0 wl2_0 wl3_0 wl4_0 wl5_0 wl6_0 wl7_0 wl8_0 wl9_0 wl10_0 wl11_0 wl12_0 wl13_0 wl14_0 wl15_0 bl4 blb4 column
xcolumn5 vdd vss pre1_b wl0_1 wl1_1 wl2_1 wl3_1 wl4_1 wl5_1 wl6_1 wl7_1 wl8_1 wl9_1 wl10_1 wl11_1 wl12_1 wl13_1 wl14_1 wl15_1 bl5 blb5 column
xcolumn6 vdd vss pre2_b wl0_2 wl1_2 wl2_2 wl3_2 wl4_2 wl5_2 wl6_2 wl7_2 wl8_2 wl9_2 wl10_2 wl11_2 wl12_2 wl13_2 wl14_2 wl15_2 bl6 blb6 column
xcolumn7 vdd vss pre3_b wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3 wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3 bl7 blb7 column
xcolumn8 vdd vss pre0_b wl0_0 wl1_0 wl2_0 wl3_0 wl4_0 wl5_0 wl6_0 wl7_0 wl8_0 wl9_0 wl10_0 wl11_0 wl12_0 wl13_0 wl14_0 wl15_0 bl8 blb8 column
xcolumn9 vdd vss pre1_b wl0_1 wl1_1 wl2_1 wl3_1 wl4_1 wl5_1 wl6_1 wl7_1 wl8_1 wl9_1 wl10_1 wl11_1 wl12_1 wl13_1 wl14_1 wl15_1 bl9 blb9 column
xcolumn10 vdd vss pre2_b wl0_2 wl1_2 wl2_2 wl3_2 wl4_2 wl5_2 wl6_2 wl7_2 wl8_2 wl9_2 wl10_2 wl11_2 wl12_2 wl13_2 wl14_2 wl15_2 bl10 blb10 column
xcolumn11 vdd vss pre3_b wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3 wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3 bl11 blb11 column
xcolumn12 vdd vss pre0_b wl0_0 wl1_0 wl2_0 wl3_0 wl4_0 wl5_0 wl6_0 wl7_0 wl8_0 wl9_0 wl10_0 wl11_0 wl12_0 wl13_0 wl14_0 wl15_0 bl12 blb12 column
xcolumn13 vdd vss pre1_b wl0_1 wl1_1 wl2_1 wl3_1 wl4_1 wl5_1 wl6_1 wl7_1 wl8_1 wl9_1 wl10_1 wl11_1 wl12_1 wl13_1 wl14_1 wl15_1 bl13 blb13 column
xcolumn14 vdd vss pre2_b wl0_2 wl1_2 wl2_2 wl3_2 wl4_2 wl5_2 wl6_2 wl7_2 wl8_2 wl9_2 wl10_2 wl11_2 wl12_2 wl13_2 wl14_2 wl15_2 bl14 blb14 column
xcolumn15 vdd vss pre3_b wl0_3 wl1_3 wl2_3 wl3_3 wl4_3 wl5_3 wl6_3 wl7_3 wl8_3 wl9_3 wl10_3 wl11_3 wl12_3 wl13_3 wl14_3 wl15_3 bl15 blb15 column

* local wordline wire, four cells spread over the 64 um row at 0.1 fF/um
cwire_wl0_0 wl0_0 vss {6.4f*wire_scale}
cwire_wl0_1 wl0_1 vss {6.4f*wire_scale}
cwire_wl0_2 wl0_2 vss {6.4f*wire_scale}
cwire_wl0_3 wl0_3 vss {6.4f*wire_scale}
cwire_wl1_0 wl1_0 vss {6.4f*wire_scale}
cwire_wl1_1 wl1_1 vss {6.4f*wire_scale}
cwire_wl1_2 wl1_2 vss {6.4f*wire_scale}
cwire_wl1_3 wl1_3 vss {6.4f*wire_scale}
cwire_wl2_0 wl2_0 vss {6.4f*wire_scale}
cwire_wl2_1 wl2_1 vss {6.4f*wire_scale}
cwire_wl2_2 wl2_2 vss {6.4f*wire_scale}
cwire_wl2_3 wl2_3 vss {6.4f*wire_scale}
cwire_wl3_0 wl3_0 vss {6.4f*wire_scale}
cwire_wl3_1 wl3_1 vss {6.4f*wire_scale}
cwire_wl3_2 wl3_2 vss {6.4f*wire_scale}
cwire_wl3_3 wl3_3 vss {6.4f*wire_scale}
cwire_wl4_0 wl4_0 vss {6.4f*wire_scale}
cwire_wl4_1 wl4_1 vss {6.4f*wire_scale}
cwire_wl4_2 wl4_2 vss {6.4f*wire_scale}
cwire_wl4_3 wl4_3 vss {6.4f*wire_scale}
cwire_wl5_0 wl5_0 vss {6.4f*wire_scale}
cwire_wl5_1 wl5_1 vss {6.4f*wire_scale}
cwire_wl5_2 wl5_2 vss {6.4f*wire_scale}
cwire_wl5_3 wl5_3 vss {6.4f*wire_scale}
cwire_wl6_0 wl6_0 vss {6.4f*wire_scale}
cwire_wl6_1 wl6_1 vss {6.4f*wire_scale}
cwire_wl6_2 wl6_2 vss {6.4f*wire_scale}
cwire_wl6_3 wl6_3 vss {6.4f*wire_scale}
cwire_wl7_0 wl7_0 vss {6.4f*wire_scale}
cwire_wl7_1 wl7_1 vss {6.4f*wire_scale}
cwire_wl7_2 wl7_2 vss {6.4f*wire_scale}
cwire_wl7_3 wl7_3 vss {6.4f*wire_scale}
cwire_wl8_0 wl8_0 vss {6.4f*wire_scale}
cwire_wl8_1 wl8_1 vss {6.4f*wire_scale}
cwire_wl8_2 wl8_2 vss {6.4f*wire_scale}
cwire_wl8_3 wl8_3 vss {6.4f*wire_scale}
cwire_wl9_0 wl9_0 vss {6.4f*wire_scale}
cwire_wl9_1 wl9_1 vss {6.4f*wire_scale}
cwire_wl9_2 wl9_2 vss {6.4f*wire_scale}
cwire_wl9_3 wl9_3 vss {6.4f*wire_scale}
cwire_wl10_0 wl10_0 vss {6.4f*wire_scale}
cwire_wl10_1 wl10_1 vss {6.4f*wire_scale}
cwire_wl10_2 wl10_2 vss {6.4f*wire_scale}
cwire_wl10_3 wl10_3 vss {6.4f*wire_scale}
cwire_wl11_0 wl11_0 vss {6.4f*wire_scale}
cwire_wl11_1 wl11_1 vss {6.4f*wire_scale}
cwire_wl11_2 wl11_2 vss {6.4f*wire_scale}
cwire_wl11_3 wl11_3 vss {6.4f*wire_scale}
cwire_wl12_0 wl12_0 vss {6.4f*wire_scale}
cwire_wl12_1 wl12_1 vss {6.4f*wire_scale}
cwire_wl12_2 wl12_2 vss {6.4f*wire_scale}
cwire_wl12_3 wl12_3 vss {6.4f*wire_scale}
cwire_wl13_0 wl13_0 vss {6.4f*wire_scale}
cwire_wl13_1 wl13_1 vss {6.4f*wire_scale}
cwire_wl13_2 wl13_2 vss {6.4f*wire_scale}
cwire_wl13_3 wl13_3 vss {6.4f*wire_scale}
cwire_wl14_0 wl14_0 vss {6.4f*wire_scale}
cwire_wl14_1 wl14_1 vss {6.4f*wire_scale}
cwire_wl14_2 wl14_2 vss {6.4f*wire_scale}
cwire_wl14_3 wl14_3 vss {6.4f*wire_scale}
cwire_wl15_0 wl15_0 vss {6.4f*wire_scale}
cwire_wl15_1 wl15_1 vss {6.4f*wire_scale}
cwire_wl15_2 wl15_2 vss {6.4f*wire_scale}
cwire_wl15_3 wl15_3 vss {6.4f*wire_scale}

* precharge select wire along the row of precharge devices, 64 um
cwire_pre0_b pre0_b vss {6.4f*wire_scale}
cwire_pre1_b pre1_b vss {6.4f*wire_scale}
cwire_pre2_b pre2_b vss {6.4f*wire_scale}
cwire_pre3_b pre3_b vss {6.4f*wire_scale}

.ends array
