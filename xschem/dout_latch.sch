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
C {opin.sym} 1640 -520 0 0 {name=p8 lab=dout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -610 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -610 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -490 0 0 {name=M3 L=0.5 W=0.56 nf=1 mult=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 -580 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 -460 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -110 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -110 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 10 0 0 {name=M8 L=0.5 W=0.56 nf=1 mult=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 -80 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 40 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 -400 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 -400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -610 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -520 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 100 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -110 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -20 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -460 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -580 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -460 0 0 {name=M23 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -580 0 0 {name=M24 L=0.15 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 -260 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -300 -200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -220 -560 0 1 {name=l3 lab=arm}
C {lab_pin.sym} -220 -460 0 1 {name=l4 lab=sa_out}
C {lab_pin.sym} -220 -400 0 1 {name=l5 lab=sa_outb}
C {lab_pin.sym} 260 -550 0 1 {name=l6 lab=reset_x}
C {lab_pin.sym} 220 -610 0 0 {name=l7 lab=arm}
C {lab_pin.sym} -20 -490 0 0 {name=l8 lab=sa_outb}
C {lab_pin.sym} 20 -460 0 1 {name=l9 lab=sa_out}
C {lab_pin.sym} 20 -490 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 600 -520 0 1 {name=l11 lab=reset}
C {lab_pin.sym} 260 -50 0 1 {name=l12 lab=set_x}
C {lab_pin.sym} 220 -110 0 0 {name=l13 lab=arm}
C {lab_pin.sym} -20 10 0 0 {name=l14 lab=sa_out}
C {lab_pin.sym} 20 40 0 1 {name=l15 lab=sa_outb}
C {lab_pin.sym} 20 10 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 600 -20 0 1 {name=l17 lab=set}
C {lab_pin.sym} 780 -565 0 1 {name=l18 lab=q_p}
C {lab_pin.sym} 740 -610 0 0 {name=l19 lab=q_b}
C {lab_pin.sym} 960 -400 0 0 {name=l20 lab=q_b}
C {lab_pin.sym} 780 -520 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 780 -65 0 1 {name=l22 lab=qb_p}
C {lab_pin.sym} 740 -110 0 0 {name=l23 lab=q}
C {lab_pin.sym} 960 100 0 0 {name=l24 lab=q}
C {lab_pin.sym} 780 -20 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1000 40 0 1 {name=l26 lab=q_b}
C {lab_pin.sym} 1080 -460 0 1 {name=l27 lab=q}
C {lab_pin.sym} 1300 -520 0 1 {name=l28 lab=drive}
N -300 -700 1640 -700 {}
N -300 -260 1640 -260 {}
N -300 -200 1100 -200 {}
N -300 240 1100 240 {}
N -300 -560 -220 -560 {}
N -300 -460 -220 -460 {}
N -300 -400 -220 -400 {}
N 20 -640 20 -700 {}
N 260 -640 260 -700 {}
N 20 -580 20 -550 {}
N 20 -550 20 -520 {}
N 260 -580 260 -550 {}
N 20 -550 260 -550 {}
N 260 -550 420 -550 {}
N 20 -610 20 -640 {}
N 260 -610 260 -640 {}
N 480 -610 480 -700 {}
N 480 -430 480 -260 {}
N 480 -550 480 -520 {}
N 480 -520 480 -490 {}
N 440 -580 420 -580 {}
N 420 -580 420 -550 {}
N 420 -550 420 -460 {}
N 420 -460 440 -460 {}
N 480 -520 720 -520 {}
N 480 -580 480 -610 {}
N 480 -460 480 -430 {}
N 20 -140 20 -200 {}
N 260 -140 260 -200 {}
N 20 -80 20 -50 {}
N 20 -50 20 -20 {}
N 260 -80 260 -50 {}
N 20 -50 260 -50 {}
N 260 -50 420 -50 {}
N 20 -110 20 -140 {}
N 260 -110 260 -140 {}
N 480 -110 480 -200 {}
N 480 70 480 240 {}
N 480 -50 480 -20 {}
N 480 -20 480 10 {}
N 440 -80 420 -80 {}
N 420 -80 420 -50 {}
N 420 -50 420 40 {}
N 420 40 440 40 {}
N 480 -20 720 -20 {}
N 480 -80 480 -110 {}
N 480 40 480 70 {}
N -300 -610 -20 -610 {}
N -300 -110 -20 -110 {}
N 780 -640 780 -700 {}
N 780 -580 780 -565 {}
N 780 -565 780 -550 {}
N 780 -490 780 -460 {}
N 780 -460 780 -430 {}
N 780 -460 1000 -460 {}
N 1000 -460 1000 -430 {}
N 780 -370 780 -260 {}
N 1000 -370 1000 -260 {}
N 720 -520 740 -520 {}
N 720 -520 720 -400 {}
N 720 -400 740 -400 {}
N 780 -610 780 -640 {}
N 780 -400 780 -370 {}
N 1000 -400 1000 -370 {}
N 780 -140 780 -200 {}
N 780 -80 780 -65 {}
N 780 -65 780 -50 {}
N 780 10 780 40 {}
N 780 40 780 70 {}
N 780 40 1000 40 {}
N 1000 40 1000 70 {}
N 780 130 780 240 {}
N 1000 130 1000 240 {}
N 720 -20 740 -20 {}
N 720 -20 720 100 {}
N 720 100 740 100 {}
N 780 -110 780 -140 {}
N 780 100 780 130 {}
N 1000 100 1000 130 {}
N 1000 -460 1160 -460 {}
N 1220 -610 1220 -700 {}
N 1460 -610 1460 -700 {}
N 1220 -430 1220 -260 {}
N 1460 -430 1460 -260 {}
N 1180 -580 1160 -580 {}
N 1160 -580 1160 -460 {}
N 1160 -460 1180 -460 {}
N 1220 -550 1220 -520 {}
N 1220 -520 1220 -490 {}
N 1220 -520 1400 -520 {}
N 1420 -580 1400 -580 {}
N 1400 -580 1400 -520 {}
N 1400 -520 1400 -460 {}
N 1400 -460 1420 -460 {}
N 1460 -550 1460 -520 {}
N 1460 -520 1460 -490 {}
N 1460 -520 1640 -520 {}
N 1220 -460 1220 -430 {}
N 1220 -580 1220 -610 {}
N 1460 -460 1460 -430 {}
N 1460 -580 1460 -610 {}
T {copy of the half's mirror current} -250 -660 0 0 0.2 0.2 {}
T {precharge until the amplifier is
armed, and again once pd falls} 290 -660 0 0 0.2 0.2 {}
T {pair replica near its density, the
earliest trip, width follows the
mirror ratio} 130 -480 0 0 0.2 0.2 {}
T {skewed high so reset rises as soon
as x collapses} 510 -640 0 0 0.2 0.2 {}
T {buf_4-class driver into 20 ff} 1250 -400 0 0 0.2 0.2 {}
