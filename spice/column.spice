* typed out by tcl/netlists.tcl
* wire capacitors scale with wire_scale, set by the wire corners of make crossings
.param wire_scale=1
.subckt column vdd vss pre_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb

* cells, wl0 nearest the sense slice
xcell0 vdd vss wl0 bl blb bitcell
xcell1 vdd vss wl1 bl blb bitcell
xcell2 vdd vss wl2 bl blb bitcell
xcell3 vdd vss wl3 bl blb bitcell
xcell4 vdd vss wl4 bl blb bitcell
xcell5 vdd vss wl5 bl blb bitcell
xcell6 vdd vss wl6 bl blb bitcell
xcell7 vdd vss wl7 bl blb bitcell
xcell8 vdd vss wl8 bl blb bitcell
xcell9 vdd vss wl9 bl blb bitcell
xcell10 vdd vss wl10 bl blb bitcell
xcell11 vdd vss wl11 bl blb bitcell
xcell12 vdd vss wl12 bl blb bitcell
xcell13 vdd vss wl13 bl blb bitcell
xcell14 vdd vss wl14 bl blb bitcell
xcell15 vdd vss wl15 bl blb bitcell

xprecharge vdd pre_b bl blb precharge

* bitline wire, 16 cells of 2.5 um plus 5 um down to the mux, 45 um at 0.1 fF/um
cwire_bl bl vss {4.5f*wire_scale}
cwire_blb blb vss {4.5f*wire_scale}

.ends column
