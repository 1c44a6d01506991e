v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -560 0 0 {name=p3 lab=arm}
C {ipin.sym} -300 -460 0 0 {name=p4 lab=sa_out}
C {ipin.sym} -300 -400 0 0 {name=p5 lab=sa_outb}
C {ipin.sym} -300 -610 0 0 {name=p6 lab=mirror}
C {ipin.sym} -300 -110 0 0 {name=p7 lab=mirrorb}
C {opin.sym} 1400 -520 0 0 {name=p8 lab=dout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -610 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 -610 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -490 0 0 {name=M3 L=0.5 W=0.56 nf=1 mult=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -580 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 -460 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -110 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 -110 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 10 0 0 {name=M8 L=0.5 W=0.56 nf=1 mult=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -80 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 40 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 -400 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 -400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -610 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -520 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 100 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -110 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -20 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -460 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -580 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -460 0 0 {name=M23 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -580 0 0 {name=M24 L=0.15 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 -260 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -300 -200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -220 -560 0 1 {name=l3 lab=arm}
C {lab_pin.sym} -220 -460 0 1 {name=l4 lab=sa_out}
C {lab_pin.sym} -220 -400 0 1 {name=l5 lab=sa_outb}
C {lab_pin.sym} 160 -550 0 1 {name=l6 lab=reset_x}
C {lab_pin.sym} 120 -610 0 0 {name=l7 lab=arm}
C {lab_pin.sym} -20 -490 0 0 {name=l8 lab=sa_outb}
C {lab_pin.sym} 20 -460 0 1 {name=l9 lab=sa_out}
C {lab_pin.sym} 20 -610 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 160 -610 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -490 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 480 -520 0 1 {name=l13 lab=reset}
C {lab_pin.sym} 360 -580 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 360 -460 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 160 -50 0 1 {name=l16 lab=set_x}
C {lab_pin.sym} 120 -110 0 0 {name=l17 lab=arm}
C {lab_pin.sym} -20 10 0 0 {name=l18 lab=sa_out}
C {lab_pin.sym} 20 40 0 1 {name=l19 lab=sa_outb}
C {lab_pin.sym} 20 -110 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 160 -110 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 10 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 480 -20 0 1 {name=l23 lab=set}
C {lab_pin.sym} 360 -80 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 360 40 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 660 -565 0 1 {name=l26 lab=q_p}
C {lab_pin.sym} 620 -610 0 0 {name=l27 lab=q_b}
C {lab_pin.sym} 760 -400 0 0 {name=l28 lab=q_b}
C {lab_pin.sym} 660 -610 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 660 -520 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 660 -400 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 800 -400 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 660 -65 0 1 {name=l33 lab=qb_p}
C {lab_pin.sym} 620 -110 0 0 {name=l34 lab=q}
C {lab_pin.sym} 760 100 0 0 {name=l35 lab=q}
C {lab_pin.sym} 660 -110 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 660 -20 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 660 100 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 800 100 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 800 40 0 1 {name=l40 lab=q_b}
C {lab_pin.sym} 880 -460 0 1 {name=l41 lab=q}
C {lab_pin.sym} 1100 -520 0 1 {name=l42 lab=drive}
C {lab_pin.sym} 1020 -460 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 -580 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1220 -460 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1220 -580 0 1 {name=l46 lab=vdd}
N -300 -700 1400 -700 {}
N -300 -260 1400 -260 {}
N -300 -200 900 -200 {}
N -300 240 900 240 {}
N -300 -610 -20 -610 {}
N -300 -560 -220 -560 {}
N -300 -460 -220 -460 {}
N -300 -400 -220 -400 {}
N 20 -640 20 -700 {}
N 160 -640 160 -700 {}
N 20 -580 20 -550 {}
N 20 -550 20 -520 {}
N 160 -580 160 -550 {}
N 20 -550 160 -550 {}
N 160 -550 300 -550 {}
N 360 -610 360 -700 {}
N 360 -430 360 -260 {}
N 360 -550 360 -520 {}
N 360 -520 360 -490 {}
N 320 -580 300 -580 {}
N 300 -580 300 -550 {}
N 300 -550 300 -460 {}
N 300 -460 320 -460 {}
N 360 -520 600 -520 {}
N 20 -140 20 -200 {}
N 160 -140 160 -200 {}
N 20 -80 20 -50 {}
N 20 -50 20 -20 {}
N 160 -80 160 -50 {}
N 20 -50 160 -50 {}
N 160 -50 300 -50 {}
N 360 -110 360 -200 {}
N 360 70 360 240 {}
N 360 -50 360 -20 {}
N 360 -20 360 10 {}
N 320 -80 300 -80 {}
N 300 -80 300 -50 {}
N 300 -50 300 40 {}
N 300 40 320 40 {}
N 360 -20 600 -20 {}
N -20 -610 -20 -610 {}
N -300 -110 -20 -110 {}
N 660 -640 660 -700 {}
N 660 -580 660 -565 {}
N 660 -565 660 -550 {}
N 660 -490 660 -460 {}
N 660 -460 660 -430 {}
N 660 -460 800 -460 {}
N 800 -460 800 -430 {}
N 660 -370 660 -260 {}
N 800 -370 800 -260 {}
N 600 -520 620 -520 {}
N 600 -520 600 -400 {}
N 600 -400 620 -400 {}
N 660 -140 660 -200 {}
N 660 -80 660 -65 {}
N 660 -65 660 -50 {}
N 660 10 660 40 {}
N 660 40 660 70 {}
N 660 40 800 40 {}
N 800 40 800 70 {}
N 660 130 660 240 {}
N 800 130 800 240 {}
N 600 -20 620 -20 {}
N 600 -20 600 100 {}
N 600 100 620 100 {}
N 800 -460 960 -460 {}
N 1020 -610 1020 -700 {}
N 1220 -610 1220 -700 {}
N 1020 -430 1020 -260 {}
N 1220 -430 1220 -260 {}
N 980 -580 960 -580 {}
N 960 -580 960 -460 {}
N 960 -460 980 -460 {}
N 1020 -550 1020 -520 {}
N 1020 -520 1020 -490 {}
N 1020 -520 1160 -520 {}
N 1180 -580 1160 -580 {}
N 1160 -580 1160 -520 {}
N 1160 -520 1160 -460 {}
N 1160 -460 1180 -460 {}
N 1220 -550 1220 -520 {}
N 1220 -520 1220 -490 {}
N 1220 -520 1400 -520 {}
T {copy of the half's mirror current} -250 -660 0 0 0.2 0.2 {}
T {precharge until the amplifier is
armed, and again once pd falls} 190 -660 0 0 0.2 0.2 {}
T {pair replica near its density, the
earliest trip, width follows the
mirror ratio} 50 -490 0 0 0.2 0.2 {}
T {skewed high so reset rises as soon
as x collapses} 390 -620 0 0 0.2 0.2 {}
T {buf_4-class driver into 20 ff} 1060 -420 0 0 0.2 0.2 {}
