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
C {ipin.sym} -360 180 0 0 {name=p5 lab=wlen}
C {opin.sym} 2820 340 0 0 {name=p6 lab=wl}
C {sky130_fd_pr/pfet_01v8.sym} 220 130 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 270 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 410 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 410 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 270 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 270 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 410 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 550 0 0 {name=M8 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2340 270 0 0 {name=M9 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 410 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 200 0 1 {name=l1 lab=nor_p}
C {lab_pin.sym} 240 270 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 200 130 0 0 {name=l3 lab=sela_b}
C {lab_pin.sym} 200 410 0 0 {name=l4 lab=sela_b}
C {lab_pin.sym} 200 270 0 0 {name=l5 lab=selb_b}
C {lab_pin.sym} 620 410 0 0 {name=l6 lab=selb_b}
C {lab_pin.sym} 1060 340 0 1 {name=l7 lab=sel}
C {lab_pin.sym} 1300 410 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1300 480 0 1 {name=l9 lab=nand_n}
C {lab_pin.sym} 1230 340 0 0 {name=l10 lab=wlen}
C {lab_pin.sym} 1680 270 0 0 {name=l11 lab=sel}
C {lab_pin.sym} 1260 550 0 0 {name=l12 lab=sel}
C {lab_pin.sym} 2120 340 0 1 {name=l13 lab=wl_b}
C {lab_pin.sym} 40 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 40 680 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -280 -60 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -280 0 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -280 60 0 1 {name=l18 lab=sela_b}
C {lab_pin.sym} -280 120 0 1 {name=l19 lab=selb_b}
C {lab_pin.sym} -280 180 0 1 {name=l20 lab=wlen}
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
N 240 480 240 680 {}
N 240 340 1060 340 {}
N 1300 200 1300 240 {}
N 1300 300 1300 340 {}
N 1300 270 1300 240 {}
N 1720 200 1720 240 {}
N 1720 300 1720 340 {}
N 1720 270 1720 240 {}
N 1300 200 1720 200 {}
N 1300 340 1720 340 {}
N 1300 200 1300 0 {}
N 1300 340 1300 380 {}
N 1300 440 1300 480 {}
N 1300 480 1300 520 {}
N 1300 580 1300 620 {}
N 1300 550 1300 580 {}
N 1300 620 1300 680 {}
N 1260 270 1230 270 {}
N 1260 410 1230 410 {}
N 1230 270 1230 340 {}
N 1230 340 1230 410 {}
N 1300 340 2120 340 {}
N 2360 200 2360 240 {}
N 2360 300 2360 340 {}
N 2360 270 2360 240 {}
N 2360 200 2360 0 {}
N 2360 340 2360 380 {}
N 2360 440 2360 480 {}
N 2360 410 2360 440 {}
N 2360 480 2360 680 {}
N 2320 270 2290 270 {}
N 2320 410 2290 410 {}
N 2290 270 2290 340 {}
N 2290 340 2290 410 {}
N 2120 340 2290 340 {}
N 2360 340 2820 340 {}
N 40 0 2720 0 {}
N 40 680 2720 680 {}
N -360 -60 -280 -60 {}
N -360 0 -280 0 {}
N -360 60 -280 60 {}
N -360 120 -280 120 {}
N -360 180 -280 180 {}
T {predecode nor} 40 -70 0 0 0.3 0.3 {}
T {series pair, settles in the
low phase} 350 112 0 0 0.2 0.2 {}
T {series pair, settles in the
low phase} 350 252 0 0 0.2 0.2 {}
T {min width, light predecode
load} 350 392 0 0 0.2 0.2 {}
T {min width, light predecode
load} 770 392 0 0 0.2 0.2 {}
T {wlen nand} 1100 -70 0 0 0.3 0.3 {}
T {min width, light wlen load
from 17 rows} 1410 252 0 0 0.2 0.2 {}
T {min width, sel is static in
the access} 1830 252 0 0 0.2 0.2 {}
T {min width, light wlen load
from 17 rows} 1410 392 0 0 0.2 0.2 {}
T {series pair for the wordline
rise} 1410 532 0 0 0.2 0.2 {}
T {wordline driver} 2160 -70 0 0 0.3 0.3 {}
T {32 access gates and 24 um of
wire} 2470 252 0 0 0.2 0.2 {}
T {half the pull-up, the fall is
not timed} 2470 392 0 0 0.2 0.2 {}
