v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tcl/schematic.tcl from xschem/devices/schmitt_lower.txt, edit the table} -400 -480 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=in}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ref}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=mirror}
C {opin.sym} -400 -280 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=x}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=mirror}
T {copy of the half's mirror, a fixed share of its tail current} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=x}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=en}
T {holds x high while disabled} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=y}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=en}
T {opens the unselected pair} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=y}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=in}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=ref}
T {a third longer than the upper, trips later} 940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=p_mid}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=x}
T {wide pull-up keeps the falling trip high} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=p_mid}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=x_b}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=x_b}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=n_mid}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=n_mid}
C {lab_pin.sym} 320 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 620 230 0 1 {name=l34 lab=p_mid}
C {lab_pin.sym} 620 200 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l36 lab=x_b}
T {feedback pair sets the hysteresis} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=n_mid}
C {lab_pin.sym} 920 230 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 920 200 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l40 lab=x_b}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l42 lab=out}
C {lab_pin.sym} 1220 200 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l44 lab=x_b}
T {nand of x_b and en, min, feeds one detector input} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1520 230 0 1 {name=l46 lab=out}
C {lab_pin.sym} 1520 200 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l48 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=out}
C {lab_pin.sym} 20 430 0 1 {name=l50 lab=stack}
C {lab_pin.sym} 20 400 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l52 lab=x_b}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l53 lab=stack}
C {lab_pin.sym} 320 430 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l56 lab=en}
