v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 0 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 60 0 0 {name=p3 lab=wl}
C {iopin.sym} 2620 520 0 1 {name=p4 lab=bl}
C {iopin.sym} 2620 580 0 1 {name=p5 lab=blb}
C {sky130_fd_pr/pfet_01v8.sym} 1500 130 0 0 {name=Mpullup_q L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 270 0 0 {name=Mpulldown_q L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 130 0 0 {name=Mpullup_qb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 270 0 0 {name=Mpulldown_qb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 130 0 0 {name=Maccess_q L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 130 0 0 {name=Maccess_qb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 130 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 240 60 0 0 {name=l2 lab=bl}
C {lab_pin.sym} 200 130 0 0 {name=l3 lab=wl}
C {lab_pin.sym} 640 200 0 1 {name=l4 lab=q}
C {lab_pin.sym} 1280 200 0 1 {name=l5 lab=qb}
C {lab_pin.sym} 1920 200 0 1 {name=l6 lab=q}
C {lab_pin.sym} 2160 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 2160 60 0 0 {name=l8 lab=blb}
C {lab_pin.sym} 2120 130 0 0 {name=l9 lab=wl}
C {lab_pin.sym} 2560 200 0 1 {name=l10 lab=qb}
C {lab_pin.sym} 680 0 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 680 400 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -280 -60 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -280 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -280 60 0 1 {name=l15 lab=wl}
C {lab_pin.sym} 2540 520 0 0 {name=l16 lab=bl}
C {lab_pin.sym} 2540 580 0 0 {name=l17 lab=blb}
N 240 60 240 100 {}
N 240 160 240 200 {}
N 240 200 640 200 {}
N 880 60 880 100 {}
N 880 160 880 200 {}
N 880 130 880 100 {}
N 880 60 880 0 {}
N 880 200 880 240 {}
N 880 300 880 340 {}
N 880 270 880 300 {}
N 880 340 880 400 {}
N 840 130 810 130 {}
N 840 270 810 270 {}
N 810 130 810 200 {}
N 810 200 810 270 {}
N 640 200 810 200 {}
N 880 200 1280 200 {}
N 1520 60 1520 100 {}
N 1520 160 1520 200 {}
N 1520 130 1520 100 {}
N 1520 60 1520 0 {}
N 1520 200 1520 240 {}
N 1520 300 1520 340 {}
N 1520 270 1520 300 {}
N 1520 340 1520 400 {}
N 1480 130 1450 130 {}
N 1480 270 1450 270 {}
N 1450 130 1450 200 {}
N 1450 200 1450 270 {}
N 1280 200 1450 200 {}
N 1520 200 1920 200 {}
N 2160 60 2160 100 {}
N 2160 160 2160 200 {}
N 2160 200 2560 200 {}
N 680 0 1880 0 {}
N 680 400 1880 400 {}
N -360 -60 -280 -60 {}
N -360 0 -280 0 {}
N -360 60 -280 60 {}
N 2540 520 2620 520 {}
N 2540 580 2620 580 {}
T {bl access} 40 -70 0 0 0.3 0.3 {}
T {min width, read current set by
access device} 350 112 0 0 0.2 0.2 {}
T {qb inverter} 680 -70 0 0 0.3 0.3 {}
T {same as the left pull-up} 990 119 0 0 0.2 0.2 {}
T {same as the left pull-down} 990 259 0 0 0.2 0.2 {}
T {q inverter} 1320 -70 0 0 0.3 0.3 {}
T {min device, weakest against
the write} 1630 112 0 0 0.2 0.2 {}
T {twice the access width for
read stability} 1630 252 0 0 0.2 0.2 {}
T {blb access} 1960 -70 0 0 0.3 0.3 {}
T {same as the left access device} 2270 119 0 0 0.2 0.2 {}
