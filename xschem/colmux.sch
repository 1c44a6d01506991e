v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tcl/schematic.tcl from xschem/devices/colmux.txt, edit the table} -400 -480 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=csel}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=bl}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=blb}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=dl}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=dlb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mcsel_invert_p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=csel_b}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=csel}
T {min, drives two pass gates} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mcsel_invert_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=csel_b}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=csel}
T {min, drives two pass gates} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mpass_n_bl L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=bl}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=dl}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=csel}
T {carries the write low, kept small for dl load} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mpass_p_bl L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=bl}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=dl}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=csel_b}
T {passes the read split near vdd, where the nfet is off} 940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mpass_n_blb L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=blb}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=dlb}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=csel}
T {same as the bl side} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mpass_p_blb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=blb}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=dlb}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=csel_b}
T {same as the bl side} 1540 -50 0 0 0.2 0.2 {}
