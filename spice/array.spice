* typed out by tcl/netlists.tcl
.subckt array vdd vss pre_b
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15

* columns, bl0 next to the row drivers
xcolumn0 vdd vss pre_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 blb0 column
xcolumn1 vdd vss pre_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl1 blb1 column
xcolumn2 vdd vss pre_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl2 blb2 column
xcolumn3 vdd vss pre_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl3 blb3 column
xcolumn4 vdd vss pre_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl4 blb4 column
xcolumn5 vdd vss pre_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl5 blb5 column
xcolumn6 vdd vss pre_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl6 blb6 column
xcolumn7 vdd vss pre_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl7 blb7 column
xcolumn8 vdd vss pre_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl8 blb8 column
xcolumn9 vdd vss pre_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl9 blb9 column
xcolumn10 vdd vss pre_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl10 blb10 column
xcolumn11 vdd vss pre_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl11 blb11 column
xcolumn12 vdd vss pre_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl12 blb12 column
xcolumn13 vdd vss pre_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl13 blb13 column
xcolumn14 vdd vss pre_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl14 blb14 column
xcolumn15 vdd vss pre_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl15 blb15 column

* wordline wire, 16 cells of 4.0 um, 64 um at 0.1 fF/um
cwire_wl0 wl0 vss 6.4f
cwire_wl1 wl1 vss 6.4f
cwire_wl2 wl2 vss 6.4f
cwire_wl3 wl3 vss 6.4f
cwire_wl4 wl4 vss 6.4f
cwire_wl5 wl5 vss 6.4f
cwire_wl6 wl6 vss 6.4f
cwire_wl7 wl7 vss 6.4f
cwire_wl8 wl8 vss 6.4f
cwire_wl9 wl9 vss 6.4f
cwire_wl10 wl10 vss 6.4f
cwire_wl11 wl11 vss 6.4f
cwire_wl12 wl12 vss 6.4f
cwire_wl13 wl13 vss 6.4f
cwire_wl14 wl14 vss 6.4f
cwire_wl15 wl15 vss 6.4f

.ends array
