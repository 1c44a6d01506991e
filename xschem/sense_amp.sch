v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=dl}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=dlb}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=se}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=pd}
C {opin.sym} -400 -280 0 0 {name=p7 lab=sa_out}
C {opin.sym} -400 -260 0 0 {name=p8 lab=sa_outb}
C {opin.sym} -400 -240 0 0 {name=p9 lab=mirror}
C {opin.sym} -400 -220 0 0 {name=p10 lab=mirrorb}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=mirror}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=tail_a}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=dl}
T {pair area sets the pair term} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=sa_out}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=tail_a}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=dlb}
T {pair area sets the pair term} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=mirror}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=mirror}
T {low vt keeps the pair out of triode, area for matching} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=sa_out}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=mirror}
T {low vt keeps the pair out of triode, area for matching} 940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=tail_a}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=limit_a}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=vdd}
T {long and always on, sets the tail current} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=limit_a}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=foot_a}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=se}
T {min switch, light on se} 1540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=foot_a}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=pd}
T {min foot, light on pd} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=mirrorb}
C {lab_pin.sym} 320 230 0 1 {name=l30 lab=tail_b}
C {lab_pin.sym} 320 200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=dlb}
T {pair area sets the pair term} 340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=sa_outb}
C {lab_pin.sym} 620 230 0 1 {name=l34 lab=tail_b}
C {lab_pin.sym} 620 200 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l36 lab=dl}
T {pair area sets the pair term} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=M13 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 920 230 0 1 {name=l38 lab=mirrorb}
C {lab_pin.sym} 920 200 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l40 lab=mirrorb}
T {low vt keeps the pair out of triode, area for matching} 940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=M14 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l42 lab=sa_outb}
C {lab_pin.sym} 1220 200 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l44 lab=mirrorb}
T {low vt keeps the pair out of triode, area for matching} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l45 lab=tail_b}
C {lab_pin.sym} 1520 230 0 1 {name=l46 lab=limit_b}
C {lab_pin.sym} 1520 200 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l48 lab=vdd}
T {long and always on, sets the tail current} 1540 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=limit_b}
C {lab_pin.sym} 20 430 0 1 {name=l50 lab=foot_b}
C {lab_pin.sym} 20 400 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l52 lab=se}
T {min switch, light on se} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l53 lab=foot_b}
C {lab_pin.sym} 320 430 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l56 lab=pd}
T {min foot, light on pd} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l58 lab=sa_out}
C {lab_pin.sym} 620 400 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l60 lab=se}
T {min reset, keeps the output light} 640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 920 430 0 1 {name=l62 lab=sa_outb}
C {lab_pin.sym} 920 400 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l64 lab=se}
T {min reset, keeps the output light} 940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l66 lab=mirror}
C {lab_pin.sym} 1220 400 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l68 lab=se}
T {min reset, the mirror is off between reads} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1520 430 0 1 {name=l70 lab=mirrorb}
C {lab_pin.sym} 1520 400 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l72 lab=se}
T {min reset, the mirror is off between reads} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l74 lab=tail_a}
C {lab_pin.sym} 20 600 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l76 lab=se}
T {min reset, no pair device recharges a floating tail} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 320 630 0 1 {name=l78 lab=tail_b}
C {lab_pin.sym} 320 600 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l80 lab=se}
T {min reset, no pair device recharges a floating tail} 340 550 0 0 0.2 0.2 {}
T {after pd the feet are off and nothing pulls back to vdd until se falls} 0 850 0 0 0.2 0.2 {}
