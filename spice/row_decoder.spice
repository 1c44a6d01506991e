* typed out by tcl/netlists.tcl
* wire capacitors scale with wire_scale, set by the wire corners of make crossings
.param wire_scale=1
.subckt row_decoder vdd_predecode vdd_wordline vss a2 a3 a4 a5 csel0_b csel1_b csel2_b csel3_b dsel_b
+ wl0_0 wl0_1 wl0_2 wl0_3 wl1_0 wl1_1 wl1_2 wl1_3
+ wl2_0 wl2_1 wl2_2 wl2_3 wl3_0 wl3_1 wl3_2 wl3_3
+ wl4_0 wl4_1 wl4_2 wl4_3 wl5_0 wl5_1 wl5_2 wl5_3
+ wl6_0 wl6_1 wl6_2 wl6_3 wl7_0 wl7_1 wl7_2 wl7_3
+ wl8_0 wl8_1 wl8_2 wl8_3 wl9_0 wl9_1 wl9_2 wl9_3
+ wl10_0 wl10_1 wl10_2 wl10_3 wl11_0 wl11_1 wl11_2 wl11_3
+ wl12_0 wl12_1 wl12_2 wl12_3 wl13_0 wl13_1 wl13_2 wl13_3
+ wl14_0 wl14_1 wl14_2 wl14_3 wl15_0 wl15_1 wl15_2 wl15_3
+ dwl

* predecode
xlow vdd_predecode vss a2 a3 low_b0 low_b1 low_b2 low_b3 predecoder
xhigh vdd_predecode vss a4 a5 high_b0 high_b1 high_b2 high_b3 predecoder

* predecode and column select lines run the height of the array, about 48 um each
clow_b0 low_b0 vss {10f*wire_scale}
clow_b1 low_b1 vss {10f*wire_scale}
clow_b2 low_b2 vss {10f*wire_scale}
clow_b3 low_b3 vss {10f*wire_scale}
chigh_b0 high_b0 vss {10f*wire_scale}
chigh_b1 high_b1 vss {10f*wire_scale}
chigh_b2 high_b2 vss {10f*wire_scale}
chigh_b3 high_b3 vss {10f*wire_scale}
ccsel0_b csel0_b vss {10f*wire_scale}
ccsel1_b csel1_b vss {10f*wire_scale}
ccsel2_b csel2_b vss {10f*wire_scale}
ccsel3_b csel3_b vss {10f*wire_scale}

* the dummy's select line, a little over half a real line's wire as is its load
cdsel_b dsel_b vss {6f*wire_scale}

* rows: a row select, and a local wordline driver for each column position
xselect0 vdd_wordline vss low_b0 high_b0 row0_b row_select
crow0_b row0_b vss {2f*wire_scale}
xwordline0_0 vdd_wordline vss row0_b csel0_b wl0_0 wordline_driver
xwordline0_1 vdd_wordline vss row0_b csel1_b wl0_1 wordline_driver
xwordline0_2 vdd_wordline vss row0_b csel2_b wl0_2 wordline_driver
xwordline0_3 vdd_wordline vss row0_b csel3_b wl0_3 wordline_driver
xselect1 vdd_wordline vss low_b1 high_b0 row1_b row_select
crow1_b row1_b vss {2f*wire_scale}
xwordline1_0 vdd_wordline vss row1_b csel0_b wl1_0 wordline_driver
xwordline1_1 vdd_wordline vss row1_b csel1_b wl1_1 wordline_driver
xwordline1_2 vdd_wordline vss row1_b csel2_b wl1_2 wordline_driver
xwordline1_3 vdd_wordline vss row1_b csel3_b wl1_3 wordline_driver
xselect2 vdd_wordline vss low_b2 high_b0 row2_b row_select
crow2_b row2_b vss {2f*wire_scale}
xwordline2_0 vdd_wordline vss row2_b csel0_b wl2_0 wordline_driver
xwordline2_1 vdd_wordline vss row2_b csel1_b wl2_1 wordline_driver
xwordline2_2 vdd_wordline vss row2_b csel2_b wl2_2 wordline_driver
xwordline2_3 vdd_wordline vss row2_b csel3_b wl2_3 wordline_driver
xselect3 vdd_wordline vss low_b3 high_b0 row3_b row_select
crow3_b row3_b vss {2f*wire_scale}
xwordline3_0 vdd_wordline vss row3_b csel0_b wl3_0 wordline_driver
xwordline3_1 vdd_wordline vss row3_b csel1_b wl3_1 wordline_driver
xwordline3_2 vdd_wordline vss row3_b csel2_b wl3_2 wordline_driver
xwordline3_3 vdd_wordline vss row3_b csel3_b wl3_3 wordline_driver
xselect4 vdd_wordline vss low_b0 high_b1 row4_b row_select
crow4_b row4_b vss {2f*wire_scale}
xwordline4_0 vdd_wordline vss row4_b csel0_b wl4_0 wordline_driver
xwordline4_1 vdd_wordline vss row4_b csel1_b wl4_1 wordline_driver
xwordline4_2 vdd_wordline vss row4_b csel2_b wl4_2 wordline_driver
xwordline4_3 vdd_wordline vss row4_b csel3_b wl4_3 wordline_driver
xselect5 vdd_wordline vss low_b1 high_b1 row5_b row_select
crow5_b row5_b vss {2f*wire_scale}
xwordline5_0 vdd_wordline vss row5_b csel0_b wl5_0 wordline_driver
xwordline5_1 vdd_wordline vss row5_b csel1_b wl5_1 wordline_driver
xwordline5_2 vdd_wordline vss row5_b csel2_b wl5_2 wordline_driver
xwordline5_3 vdd_wordline vss row5_b csel3_b wl5_3 wordline_driver
xselect6 vdd_wordline vss low_b2 high_b1 row6_b row_select
crow6_b row6_b vss {2f*wire_scale}
xwordline6_0 vdd_wordline vss row6_b csel0_b wl6_0 wordline_driver
xwordline6_1 vdd_wordline vss row6_b csel1_b wl6_1 wordline_driver
xwordline6_2 vdd_wordline vss row6_b csel2_b wl6_2 wordline_driver
xwordline6_3 vdd_wordline vss row6_b csel3_b wl6_3 wordline_driver
xselect7 vdd_wordline vss low_b3 high_b1 row7_b row_select
crow7_b row7_b vss {2f*wire_scale}
xwordline7_0 vdd_wordline vss row7_b csel0_b wl7_0 wordline_driver
xwordline7_1 vdd_wordline vss row7_b csel1_b wl7_1 wordline_driver
xwordline7_2 vdd_wordline vss row7_b csel2_b wl7_2 wordline_driver
xwordline7_3 vdd_wordline vss row7_b csel3_b wl7_3 wordline_driver
xselect8 vdd_wordline vss low_b0 high_b2 row8_b row_select
crow8_b row8_b vss {2f*wire_scale}
xwordline8_0 vdd_wordline vss row8_b csel0_b wl8_0 wordline_driver
xwordline8_1 vdd_wordline vss row8_b csel1_b wl8_1 wordline_driver
xwordline8_2 vdd_wordline vss row8_b csel2_b wl8_2 wordline_driver
xwordline8_3 vdd_wordline vss row8_b csel3_b wl8_3 wordline_driver
xselect9 vdd_wordline vss low_b1 high_b2 row9_b row_select
crow9_b row9_b vss {2f*wire_scale}
xwordline9_0 vdd_wordline vss row9_b csel0_b wl9_0 wordline_driver
xwordline9_1 vdd_wordline vss row9_b csel1_b wl9_1 wordline_driver
xwordline9_2 vdd_wordline vss row9_b csel2_b wl9_2 wordline_driver
xwordline9_3 vdd_wordline vss row9_b csel3_b wl9_3 wordline_driver
xselect10 vdd_wordline vss low_b2 high_b2 row10_b row_select
crow10_b row10_b vss {2f*wire_scale}
xwordline10_0 vdd_wordline vss row10_b csel0_b wl10_0 wordline_driver
xwordline10_1 vdd_wordline vss row10_b csel1_b wl10_1 wordline_driver
xwordline10_2 vdd_wordline vss row10_b csel2_b wl10_2 wordline_driver
xwordline10_3 vdd_wordline vss row10_b csel3_b wl10_3 wordline_driver
xselect11 vdd_wordline vss low_b3 high_b2 row11_b row_select
crow11_b row11_b vss {2f*wire_scale}
xwordline11_0 vdd_wordline vss row11_b csel0_b wl11_0 wordline_driver
xwordline11_1 vdd_wordline vss row11_b csel1_b wl11_1 wordline_driver
xwordline11_2 vdd_wordline vss row11_b csel2_b wl11_2 wordline_driver
xwordline11_3 vdd_wordline vss row11_b csel3_b wl11_3 wordline_driver
xselect12 vdd_wordline vss low_b0 high_b3 row12_b row_select
crow12_b row12_b vss {2f*wire_scale}
xwordline12_0 vdd_wordline vss row12_b csel0_b wl12_0 wordline_driver
xwordline12_1 vdd_wordline vss row12_b csel1_b wl12_1 wordline_driver
xwordline12_2 vdd_wordline vss row12_b csel2_b wl12_2 wordline_driver
xwordline12_3 vdd_wordline vss row12_b csel3_b wl12_3 wordline_driver
xselect13 vdd_wordline vss low_b1 high_b3 row13_b row_select
crow13_b row13_b vss {2f*wire_scale}
xwordline13_0 vdd_wordline vss row13_b csel0_b wl13_0 wordline_driver
xwordline13_1 vdd_wordline vss row13_b csel1_b wl13_1 wordline_driver
xwordline13_2 vdd_wordline vss row13_b csel2_b wl13_2 wordline_driver
xwordline13_3 vdd_wordline vss row13_b csel3_b wl13_3 wordline_driver
xselect14 vdd_wordline vss low_b2 high_b3 row14_b row_select
crow14_b row14_b vss {2f*wire_scale}
xwordline14_0 vdd_wordline vss row14_b csel0_b wl14_0 wordline_driver
xwordline14_1 vdd_wordline vss row14_b csel1_b wl14_1 wordline_driver
xwordline14_2 vdd_wordline vss row14_b csel2_b wl14_2 wordline_driver
xwordline14_3 vdd_wordline vss row14_b csel3_b wl14_3 wordline_driver
xselect15 vdd_wordline vss low_b3 high_b3 row15_b row_select
crow15_b row15_b vss {2f*wire_scale}
xwordline15_0 vdd_wordline vss row15_b csel0_b wl15_0 wordline_driver
xwordline15_1 vdd_wordline vss row15_b csel1_b wl15_1 wordline_driver
xwordline15_2 vdd_wordline vss row15_b csel2_b wl15_2 wordline_driver
xwordline15_3 vdd_wordline vss row15_b csel3_b wl15_3 wordline_driver

* dummy row beyond row 15, always selected, on a select line of a little over half a real one's load
xdummy_driver vdd_wordline vss vss dsel_b dwl wordline_driver
xdummy_load vdd_wordline vss dwl dummy_row
.ends
