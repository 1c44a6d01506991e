v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=pre_b}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=bl}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=blb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mprecharge_bl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=bl}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=pre_b}
T {min width, 10 fF bitline back in one low phase} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=Mprecharge_blb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=blb}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=pre_b}
T {same as the bl side} 590 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mequalize L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=bl}
C {lab_pin.sym} 20 200 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=blb}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=pre_b}
T {min width, only evens out the last few mV} 90 180 0 0 0.2 0.2 {}
