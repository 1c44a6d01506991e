v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 0 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 60 0 0 {name=p3 lab=en}
C {ipin.sym} -360 120 0 0 {name=p4 lab=enb}
C {ipin.sym} -360 180 0 0 {name=p5 lab=d}
C {opin.sym} 3260 340 0 0 {name=p6 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 220 270 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 410 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 130 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 270 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 410 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 550 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 270 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 410 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2140 130 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2140 270 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 410 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 550 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2780 270 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 410 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 340 0 0 {name=l1 lab=d}
C {lab_pin.sym} 640 340 0 1 {name=l2 lab=d_b}
C {lab_pin.sym} 880 200 0 1 {name=l3 lab=in_p}
C {lab_pin.sym} 880 270 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 880 410 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 880 480 0 1 {name=l6 lab=in_n}
C {lab_pin.sym} 840 130 0 0 {name=l7 lab=d_b}
C {lab_pin.sym} 840 550 0 0 {name=l8 lab=d_b}
C {lab_pin.sym} 840 270 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 840 410 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1280 340 0 1 {name=l11 lab=state}
C {lab_pin.sym} 1920 340 0 1 {name=l12 lab=state_b}
C {lab_pin.sym} 2160 200 0 1 {name=l13 lab=hold_p}
C {lab_pin.sym} 2160 270 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 2160 410 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2160 480 0 1 {name=l16 lab=hold_n}
C {lab_pin.sym} 2120 130 0 0 {name=l17 lab=state_b}
C {lab_pin.sym} 2120 550 0 0 {name=l18 lab=state_b}
C {lab_pin.sym} 2120 270 0 0 {name=l19 lab=en}
C {lab_pin.sym} 2120 410 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 2560 340 0 1 {name=l21 lab=state}
C {lab_pin.sym} 2730 340 0 0 {name=l22 lab=state_b}
C {lab_pin.sym} 40 0 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 40 680 0 0 {name=l24 lab=vss}
C {lab_pin.sym} -280 -60 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -280 0 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -280 60 0 1 {name=l27 lab=en}
C {lab_pin.sym} -280 120 0 1 {name=l28 lab=enb}
C {lab_pin.sym} -280 180 0 1 {name=l29 lab=d}
N 240 200 240 240 {}
N 240 300 240 340 {}
N 240 270 240 240 {}
N 240 200 240 0 {}
N 240 340 240 380 {}
N 240 440 240 480 {}
N 240 410 240 440 {}
N 240 480 240 680 {}
N 200 270 170 270 {}
N 200 410 170 410 {}
N 170 270 170 340 {}
N 170 340 170 410 {}
N 240 340 640 340 {}
N 880 60 880 100 {}
N 880 160 880 200 {}
N 880 130 880 100 {}
N 880 200 880 240 {}
N 880 300 880 340 {}
N 880 60 880 0 {}
N 880 340 880 380 {}
N 880 440 880 480 {}
N 880 480 880 520 {}
N 880 580 880 620 {}
N 880 550 880 580 {}
N 880 620 880 680 {}
N 880 340 1280 340 {}
N 1520 200 1520 240 {}
N 1520 300 1520 340 {}
N 1520 270 1520 240 {}
N 1520 200 1520 0 {}
N 1520 340 1520 380 {}
N 1520 440 1520 480 {}
N 1520 410 1520 440 {}
N 1520 480 1520 680 {}
N 1480 270 1450 270 {}
N 1480 410 1450 410 {}
N 1450 270 1450 340 {}
N 1450 340 1450 410 {}
N 1280 340 1450 340 {}
N 1520 340 1920 340 {}
N 2160 60 2160 100 {}
N 2160 160 2160 200 {}
N 2160 130 2160 100 {}
N 2160 200 2160 240 {}
N 2160 300 2160 340 {}
N 2160 60 2160 0 {}
N 2160 340 2160 380 {}
N 2160 440 2160 480 {}
N 2160 480 2160 520 {}
N 2160 580 2160 620 {}
N 2160 550 2160 580 {}
N 2160 620 2160 680 {}
N 2160 340 2560 340 {}
N 2800 200 2800 240 {}
N 2800 300 2800 340 {}
N 2800 270 2800 240 {}
N 2800 200 2800 0 {}
N 2800 340 2800 380 {}
N 2800 440 2800 480 {}
N 2800 410 2800 440 {}
N 2800 480 2800 680 {}
N 2760 270 2730 270 {}
N 2760 410 2730 410 {}
N 2730 270 2730 340 {}
N 2730 340 2730 410 {}
N 2800 340 3260 340 {}
N 40 0 3160 0 {}
N 40 680 3160 680 {}
N -360 -60 -280 -60 {}
N -360 0 -280 0 {}
N -360 60 -280 60 {}
N -360 120 -280 120 {}
N -360 180 -280 180 {}
T {data delay} 40 -70 0 0 0.3 0.3 {}
T {min inverter, delays the data
past the closing edge} 350 252 0 0 0.2 0.2 {}
T {min inverter, delays the data
past the closing edge} 350 392 0 0 0.2 0.2 {}
T {clocked input} 680 -70 0 0 0.3 0.3 {}
T {min width, low clock energy} 990 119 0 0 0.2 0.2 {}
T {min width, clock load of 13
latches} 990 252 0 0 0.2 0.2 {}
T {min width, clock load of 13
latches} 990 392 0 0 0.2 0.2 {}
T {min width, low clock energy} 990 539 0 0 0.2 0.2 {}
T {state inverter} 1320 -70 0 0 0.3 0.3 {}
T {min width, settles in the low
phase} 1630 252 0 0 0.2 0.2 {}
T {min width, settles in the low
phase} 1630 392 0 0 0.2 0.2 {}
T {clocked hold} 1960 -70 0 0 0.3 0.3 {}
T {min width, holds only} 2270 119 0 0 0.2 0.2 {}
T {min width, holds only} 2270 259 0 0 0.2 0.2 {}
T {min width, holds only} 2270 399 0 0 0.2 0.2 {}
T {min width, holds only} 2270 539 0 0 0.2 0.2 {}
T {output inverter} 2600 -70 0 0 0.3 0.3 {}
T {min width, settles in the low
phase} 2910 252 0 0 0.2 0.2 {}
T {min width, settles in the low
phase} 2910 392 0 0 0.2 0.2 {}
T {d passes one inverter before the clocked stage, so a change of d at the closing clock edge
arrives after the latch has closed.} 0 860 0 0 0.2 0.2 {}
