v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 0 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 60 0 0 {name=p3 lab=sela_b}
C {ipin.sym} -360 120 0 0 {name=p4 lab=selb_b}
C {opin.sym} 1760 340 0 0 {name=p5 lab=row_b}
C {sky130_fd_pr/pfet_01v8.sym} 220 130 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 270 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 410 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 410 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 270 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 410 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 200 0 1 {name=l1 lab=nor_p}
C {lab_pin.sym} 240 270 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 200 130 0 0 {name=l3 lab=sela_b}
C {lab_pin.sym} 200 410 0 0 {name=l4 lab=sela_b}
C {lab_pin.sym} 200 270 0 0 {name=l5 lab=selb_b}
C {lab_pin.sym} 620 410 0 0 {name=l6 lab=selb_b}
C {lab_pin.sym} 1060 340 0 1 {name=l7 lab=sel}
C {lab_pin.sym} 40 0 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 40 540 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -280 -60 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -280 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -280 60 0 1 {name=l12 lab=sela_b}
C {lab_pin.sym} -280 120 0 1 {name=l13 lab=selb_b}
N 240 60 240 100 {}
N 240 160 240 200 {}
N 240 130 240 100 {}
N 240 200 240 240 {}
N 240 300 240 340 {}
N 240 60 240 0 {}
N 240 340 240 380 {}
N 240 440 240 480 {}
N 240 410 240 440 {}
N 660 340 660 380 {}
N 660 440 660 480 {}
N 660 410 660 440 {}
N 240 340 660 340 {}
N 240 480 660 480 {}
N 240 480 240 540 {}
N 240 340 1060 340 {}
N 1300 200 1300 240 {}
N 1300 300 1300 340 {}
N 1300 270 1300 240 {}
N 1300 200 1300 0 {}
N 1300 340 1300 380 {}
N 1300 440 1300 480 {}
N 1300 410 1300 440 {}
N 1300 480 1300 540 {}
N 1260 270 1230 270 {}
N 1260 410 1230 410 {}
N 1230 270 1230 340 {}
N 1230 340 1230 410 {}
N 1060 340 1230 340 {}
N 1300 340 1760 340 {}
N 40 0 1660 0 {}
N 40 540 1660 540 {}
N -360 -60 -280 -60 {}
N -360 0 -280 0 {}
N -360 60 -280 60 {}
N -360 120 -280 120 {}
T {row nor} 40 -70 0 0 0.3 0.3 {}
T {min width, settles in the low
phase} 350 112 0 0 0.2 0.2 {}
T {min width, settles in the low
phase} 350 252 0 0 0.2 0.2 {}
T {min width, light predecode
load} 350 392 0 0 0.2 0.2 {}
T {min width, light predecode
load} 770 392 0 0 0.2 0.2 {}
T {row_b inverter} 1100 -70 0 0 0.3 0.3 {}
T {min width, deselects four
local wordline nor inputs in
the low phase} 1410 245 0 0 0.2 0.2 {}
T {min width, selects four local
wordline nor inputs and 16 um
of wire in the low phase} 1410 385 0 0 0.2 0.2 {}
T {row_b is static through the access: the address latches close one gate after clk, and the
local wordlines wait for the column select, which waits for wlen.} 0 720 0 0 0.2 0.2 {}
