v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tcl/schematic.tcl from xschem/devices/precharge.txt, edit the table} -400 -480 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=pre_b}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=bl}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=blb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mprecharge_bl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=bl}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=pre_b}
T {min width, 10 fF bitline back in one low phase} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mprecharge_blb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=blb}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=pre_b}
T {same as the bl side} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mequalize L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=bl}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=blb}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=pre_b}
T {min width, only evens out the last few mV} 640 -50 0 0 0.2 0.2 {}
