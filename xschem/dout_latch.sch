v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tcl/schematic.tcl from xschem/devices/dout_latch.txt, edit the table} -400 -480 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=arm}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=sa_out}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=sa_outb}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=mirror}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=mirrorb}
C {opin.sym} -400 -260 0 0 {name=p8 lab=dout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=reset_x}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=mirror}
T {copy of the half's mirror current} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=reset_x}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=arm}
T {precharge until the amplifier is armed, and again once pd falls} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.5 W=0.56 nf=1 mult=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=reset_x}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=sa_out}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=sa_outb}
T {pair replica near its density, the earliest trip, width follows the mirror ratio} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=reset}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=reset_x}
T {skewed high so reset rises as soon as x collapses} 940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=reset}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=reset_x}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M6 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=set_x}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=mirrorb}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=set_x}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=arm}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M8 L=0.5 W=0.56 nf=1 mult=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=set_x}
C {lab_pin.sym} 320 230 0 1 {name=l30 lab=sa_outb}
C {lab_pin.sym} 320 200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=sa_out}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 230 0 1 {name=l34 lab=set}
C {lab_pin.sym} 620 200 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l36 lab=set_x}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=set}
C {lab_pin.sym} 920 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l40 lab=set_x}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l41 lab=q}
C {lab_pin.sym} 1220 230 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l44 lab=reset}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l45 lab=q}
C {lab_pin.sym} 1520 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l48 lab=q_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l50 lab=q_p}
C {lab_pin.sym} 20 400 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l52 lab=q_b}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l53 lab=q_p}
C {lab_pin.sym} 320 430 0 1 {name=l54 lab=q}
C {lab_pin.sym} 320 400 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l56 lab=reset}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=q_b}
C {lab_pin.sym} 620 430 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l60 lab=set}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l61 lab=q_b}
C {lab_pin.sym} 920 430 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l64 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l66 lab=qb_p}
C {lab_pin.sym} 1220 400 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l68 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l69 lab=qb_p}
C {lab_pin.sym} 1520 430 0 1 {name=l70 lab=q_b}
C {lab_pin.sym} 1520 400 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l72 lab=set}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=drive}
C {lab_pin.sym} 20 630 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l76 lab=q}
T {buf_4-class driver into 20 ff} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 320 630 0 1 {name=l78 lab=drive}
C {lab_pin.sym} 320 600 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l80 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M23 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l81 lab=dout}
C {lab_pin.sym} 620 630 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l84 lab=drive}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M24 L=0.15 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 920 630 0 1 {name=l86 lab=dout}
C {lab_pin.sym} 920 600 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l88 lab=drive}
