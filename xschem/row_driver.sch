v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=sela_b}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=selb_b}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=wlen}
C {opin.sym} -400 -300 0 0 {name=p6 lab=wl}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=sela_b}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=nor_p}
T {series pair, settles in the low phase} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l5 lab=selb_b}
C {lab_pin.sym} 720 0 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=nor_p}
C {lab_pin.sym} 720 30 0 1 {name=l8 lab=sel}
T {series pair, settles in the low phase} 830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l9 lab=sela_b}
C {lab_pin.sym} 1420 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1420 -30 0 1 {name=l11 lab=sel}
C {lab_pin.sym} 1420 30 0 1 {name=l12 lab=vss}
T {min width, light predecode load} 1530 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l13 lab=selb_b}
C {lab_pin.sym} 2120 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 lab=sel}
C {lab_pin.sym} 2120 30 0 1 {name=l16 lab=vss}
T {min width, light predecode load} 2230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l17 lab=wlen}
C {lab_pin.sym} 20 160 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l20 lab=wl_b}
T {min width, light wlen load from 17 rows} 130 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l21 lab=sel}
C {lab_pin.sym} 720 160 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 720 130 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 720 190 0 1 {name=l24 lab=wl_b}
T {min width, sel is static in the access} 830 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=M7 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 160 0 0 {name=l25 lab=wlen}
C {lab_pin.sym} 1420 160 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1420 130 0 1 {name=l27 lab=wl_b}
C {lab_pin.sym} 1420 190 0 1 {name=l28 lab=nand_n}
T {wlen next to the output, it arrives last} 1530 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=M8 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 160 0 0 {name=l29 lab=sel}
C {lab_pin.sym} 2120 160 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2120 130 0 1 {name=l31 lab=nand_n}
C {lab_pin.sym} 2120 190 0 1 {name=l32 lab=vss}
T {series pair for the wordline rise} 2230 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M9 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l33 lab=wl_b}
C {lab_pin.sym} 20 320 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l36 lab=wl}
T {32 access gates and 24 um of wire} 130 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 320 0 0 {name=l37 lab=wl_b}
C {lab_pin.sym} 720 320 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 720 290 0 1 {name=l39 lab=wl}
C {lab_pin.sym} 720 350 0 1 {name=l40 lab=vss}
T {half the pull-up, the fall is not timed} 830 310 0 0 0.2 0.2 {}
