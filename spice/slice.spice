* the amplifier and detector run from vdd_sense, so that a testbench can book their current
.subckt slice vdd vdd_sense vss csel0 csel1 csel2 csel3 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3
+ dl dlb se vhl_sel pd arm sa_out sa_outb mirror mirrorb

* column mux
xmux0 vdd vss csel0 bl0 blb0 dl dlb colmux
xmux1 vdd vss csel1 bl1 blb1 dl dlb colmux
xmux2 vdd vss csel2 bl2 blb2 dl dlb colmux
xmux3 vdd vss csel3 bl3 blb3 dl dlb colmux

* amplifier
xamp vdd_sense vss dl dlb se pd sa_out sa_outb mirror mirrorb sense_amp

* threshold pairs, each gate referred to the opposite output and fed by its own half's mirror
xup vdd_sense vss up_en sa_out sa_outb mirror up_out schmitt_upper
xupb vdd_sense vss up_en sa_outb sa_out mirrorb up_outb schmitt_upper
xlo vdd_sense vss lo_en sa_out sa_outb mirror lo_out schmitt_lower
xlob vdd_sense vss lo_en sa_outb sa_out mirrorb lo_outb schmitt_lower

xdet vdd_sense vss se vhl_sel up_out up_outb lo_out lo_outb up_en lo_en arm pd detector
.ends
