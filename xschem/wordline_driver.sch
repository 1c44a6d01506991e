v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tcl/schematic.tcl from xschem/devices/wordline_driver.txt, edit the table} -400 -480 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=row_b}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=csel_b}
C {opin.sym} -400 -320 0 0 {name=p5 lab=wl}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=nor_p}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=row_b}
T {min width, row_b is static in the access} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=nor_p}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=wl_on}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=csel_b}
T {min width, 16 drivers load each select line; csel_b next to the output, it arrives last} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=wl_on}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=row_b}
T {min width, light row select load} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=wl_on}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=csel_b}
T {min width, 16 drivers share each select line} 940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=wl_b}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=wl_on}
T {min width, its edge ends the wordline, which the dummy follows} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=wl_b}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=wl_on}
T {starts the wordline, fanout of two into the last stage} 1540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M7 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=wl}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=wl_b}
T {8 access gates and 64 um of wire, about 12 fF at the far end} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M8 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=wl}
C {lab_pin.sym} 320 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=wl_b}
T {half the pull-up, the fall is followed by the dummy} 340 150 0 0 0.2 0.2 {}
T {four stages from wlen to the local wordline: the column select nand2, this nor and two inverters, the count that a path effort of about 200 wants. The select line branches to 16 rows, so the nor is kept small and the gain is taken in the last inverter.} 0 450 0 0 0.2 0.2 {}
