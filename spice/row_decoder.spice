* typed out by tcl/netlists.tcl
.subckt row_decoder vdd vss a2 a3 a4 a5 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl

* predecode
xlow vdd vss a2 a3 low_b0 low_b1 low_b2 low_b3 predecoder
xhigh vdd vss a4 a5 high_b0 high_b1 high_b2 high_b3 predecoder

* predecode lines run the height of the array, about 48 um each
clow_b0 low_b0 vss 10f
clow_b1 low_b1 vss 10f
clow_b2 low_b2 vss 10f
clow_b3 low_b3 vss 10f
chigh_b0 high_b0 vss 10f
chigh_b1 high_b1 vss 10f
chigh_b2 high_b2 vss 10f
chigh_b3 high_b3 vss 10f

* wlen along the decoder column to the dummy row, about 55 um
cwlen wlen vss 11f

* rows
xrow0 vdd vss low_b0 high_b0 wlen wl0 row_driver
xrow1 vdd vss low_b1 high_b0 wlen wl1 row_driver
xrow2 vdd vss low_b2 high_b0 wlen wl2 row_driver
xrow3 vdd vss low_b3 high_b0 wlen wl3 row_driver
xrow4 vdd vss low_b0 high_b1 wlen wl4 row_driver
xrow5 vdd vss low_b1 high_b1 wlen wl5 row_driver
xrow6 vdd vss low_b2 high_b1 wlen wl6 row_driver
xrow7 vdd vss low_b3 high_b1 wlen wl7 row_driver
xrow8 vdd vss low_b0 high_b2 wlen wl8 row_driver
xrow9 vdd vss low_b1 high_b2 wlen wl9 row_driver
xrow10 vdd vss low_b2 high_b2 wlen wl10 row_driver
xrow11 vdd vss low_b3 high_b2 wlen wl11 row_driver
xrow12 vdd vss low_b0 high_b3 wlen wl12 row_driver
xrow13 vdd vss low_b1 high_b3 wlen wl13 row_driver
xrow14 vdd vss low_b2 high_b3 wlen wl14 row_driver
xrow15 vdd vss low_b3 high_b3 wlen wl15 row_driver

* dummy row beyond row 15, always selected
xdummy_driver vdd vss vss vss wlen dwl row_driver
xdummy_load vdd vss dwl dummy_row
.ends
