v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=enb}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=d}
C {opin.sym} -400 -300 0 0 {name=p6 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=d}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=in_p}
T {min width, low clock energy} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 720 0 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=in_p}
C {lab_pin.sym} 720 30 0 1 {name=l8 lab=state}
T {min width, clock load of 13 latches} 830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l9 lab=en}
C {lab_pin.sym} 1420 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1420 -30 0 1 {name=l11 lab=state}
C {lab_pin.sym} 1420 30 0 1 {name=l12 lab=in_n}
T {min width, clock load of 13 latches} 1530 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l13 lab=d}
C {lab_pin.sym} 2120 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 lab=in_n}
C {lab_pin.sym} 2120 30 0 1 {name=l16 lab=vss}
T {min width, low clock energy} 2230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l17 lab=state}
C {lab_pin.sym} 20 160 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l20 lab=q}
T {min width, settles in the low phase} 130 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l21 lab=state}
C {lab_pin.sym} 720 160 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 720 130 0 1 {name=l23 lab=q}
C {lab_pin.sym} 720 190 0 1 {name=l24 lab=vss}
T {min width, settles in the low phase} 830 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l25 lab=q}
C {lab_pin.sym} 20 320 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l28 lab=hold_p}
T {min width, holds only} 130 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 320 0 0 {name=l29 lab=en}
C {lab_pin.sym} 720 320 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 720 290 0 1 {name=l31 lab=hold_p}
C {lab_pin.sym} 720 350 0 1 {name=l32 lab=state}
T {min width, holds only} 830 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 320 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 1420 320 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1420 290 0 1 {name=l35 lab=state}
C {lab_pin.sym} 1420 350 0 1 {name=l36 lab=hold_n}
T {min width, holds only} 1530 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 320 0 0 {name=l37 lab=q}
C {lab_pin.sym} 2120 320 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2120 290 0 1 {name=l39 lab=hold_n}
C {lab_pin.sym} 2120 350 0 1 {name=l40 lab=vss}
T {min width, holds only} 2230 310 0 0 0.2 0.2 {}
