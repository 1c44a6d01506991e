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

* one Schmitt buffer on each output
xtrip vdd_sense vss sa_out vhl_sel trip schmitt_buffer
xtripb vdd_sense vss sa_outb vhl_sel trip_b schmitt_buffer

xdet vdd_sense vss se trip trip_b arm pd detector
.ends
