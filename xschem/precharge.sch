v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -60 0 0 {name=p1 lab=vdd}
C {ipin.sym} -360 0 0 0 {name=p2 lab=pre_b}
C {iopin.sym} 1980 380 0 1 {name=p3 lab=bl}
C {iopin.sym} 1980 200 0 1 {name=p4 lab=blb}
C {sky130_fd_pr/pfet_01v8.sym} 220 130 0 0 {name=Mprecharge_bl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 130 0 0 {name=Mprecharge_blb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 130 0 0 {name=Mequalize L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 130 0 0 {name=l1 lab=pre_b}
C {lab_pin.sym} 640 200 0 1 {name=l2 lab=bl}
C {lab_pin.sym} 840 130 0 0 {name=l3 lab=pre_b}
C {lab_pin.sym} 1280 200 0 1 {name=l4 lab=blb}
C {lab_pin.sym} 1520 130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 1520 60 0 0 {name=l6 lab=bl}
C {lab_pin.sym} 1480 130 0 0 {name=l7 lab=pre_b}
C {lab_pin.sym} 40 0 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -280 -60 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -280 0 0 1 {name=l10 lab=pre_b}
C {lab_pin.sym} 1900 380 0 0 {name=l11 lab=bl}
N 240 60 240 100 {}
N 240 160 240 200 {}
N 240 130 240 100 {}
N 240 60 240 0 {}
N 240 200 640 200 {}
N 880 60 880 100 {}
N 880 160 880 200 {}
N 880 130 880 100 {}
N 880 60 880 0 {}
N 880 200 1280 200 {}
N 1520 60 1520 100 {}
N 1520 160 1520 200 {}
N 1520 200 1980 200 {}
N 40 0 1240 0 {}
N -360 -60 -280 -60 {}
N -360 0 -280 0 {}
N 1900 380 1980 380 {}
T {bl precharge} 40 -70 0 0 0.3 0.3 {}
T {min width, 10 fF bitline back
in one low phase} 350 112 0 0 0.2 0.2 {}
T {blb precharge} 680 -70 0 0 0.3 0.3 {}
T {same as the bl side} 990 119 0 0 0.2 0.2 {}
T {equalizer} 1320 -70 0 0 0.3 0.3 {}
T {min width, only evens out the
last few mV} 1630 112 0 0 0.2 0.2 {}
