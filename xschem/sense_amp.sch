v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=dl}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=dlb}
C {ipin.sym} -200 -300 0 0 {name=p5 lab=se}
C {ipin.sym} -200 -500 0 0 {name=p6 lab=pd}
C {opin.sym} 3700 -560 0 0 {name=p7 lab=sa_out}
C {opin.sym} 3700 -500 0 0 {name=p8 lab=sa_outb}
C {opin.sym} 3700 -440 0 0 {name=p9 lab=mirror}
C {opin.sym} 3700 -380 0 0 {name=p10 lab=mirrorb}
C {sky130_fd_pr/nfet_01v8.sym} 760 -350 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -350 0 1 {name=M2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -500 0 1 {name=M3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -500 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -230 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -140 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2210 -350 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2490 -350 0 1 {name=M12 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 -500 0 1 {name=M13 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2450 -500 0 0 {name=M14 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2330 -230 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2330 -140 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -560 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -560 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2590 -560 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2810 -560 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -560 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2070 -560 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -560 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -560 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3050 -560 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3270 -560 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -440 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -530 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -440 0 0 {name=M33 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -530 0 0 {name=M34 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 -300 0 1 {name=l1 lab=se}
C {lab_pin.sym} -100 -240 0 1 {name=l2 lab=dl}
C {lab_pin.sym} -100 -180 0 1 {name=l3 lab=dlb}
C {lab_pin.sym} 280 -500 0 1 {name=l4 lab=pd_inv}
C {lab_pin.sym} 520 -485 0 1 {name=l5 lab=pd_buf}
C {lab_pin.sym} 640 -440 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} 900 -185 0 1 {name=l7 lab=foot_a}
C {lab_pin.sym} 740 -350 0 0 {name=l8 lab=dl}
C {lab_pin.sym} 1060 -350 0 1 {name=l9 lab=dlb}
C {lab_pin.sym} 860 -230 0 0 {name=l10 lab=se}
C {lab_pin.sym} 860 -140 0 0 {name=l11 lab=pd_buf}
C {lab_pin.sym} 780 -350 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1020 -350 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 900 -230 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1120 -560 0 0 {name=l15 lab=se}
C {lab_pin.sym} 1340 -560 0 0 {name=l16 lab=pd_buf}
C {lab_pin.sym} 1380 -425 0 1 {name=l17 lab=sa_out}
C {lab_pin.sym} 1580 -560 0 0 {name=l18 lab=se}
C {lab_pin.sym} 1800 -560 0 0 {name=l19 lab=pd_buf}
C {lab_pin.sym} 1840 -290 0 1 {name=l20 lab=tail_a}
C {lab_pin.sym} 600 -560 0 0 {name=l21 lab=pd_buf}
C {lab_pin.sym} 2090 -440 0 0 {name=l22 lab=mirrorb}
C {lab_pin.sym} 2350 -185 0 1 {name=l23 lab=foot_b}
C {lab_pin.sym} 2190 -350 0 0 {name=l24 lab=dlb}
C {lab_pin.sym} 2510 -350 0 1 {name=l25 lab=dl}
C {lab_pin.sym} 2310 -230 0 0 {name=l26 lab=se}
C {lab_pin.sym} 2310 -140 0 0 {name=l27 lab=pd_buf}
C {lab_pin.sym} 2230 -350 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 2470 -350 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2350 -230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2570 -560 0 0 {name=l31 lab=se}
C {lab_pin.sym} 2790 -560 0 0 {name=l32 lab=pd_buf}
C {lab_pin.sym} 2830 -425 0 1 {name=l33 lab=sa_outb}
C {lab_pin.sym} 3030 -560 0 0 {name=l34 lab=se}
C {lab_pin.sym} 3250 -560 0 0 {name=l35 lab=pd_buf}
C {lab_pin.sym} 3290 -290 0 1 {name=l36 lab=tail_b}
C {lab_pin.sym} 2050 -560 0 0 {name=l37 lab=pd_buf}
C {lab_pin.sym} 3600 -560 0 0 {name=l38 lab=sa_out}
C {lab_pin.sym} 3600 -500 0 0 {name=l39 lab=sa_outb}
C {lab_pin.sym} 3600 -440 0 0 {name=l40 lab=mirror}
C {lab_pin.sym} 3600 -380 0 0 {name=l41 lab=mirrorb}
N -200 -640 3500 -640 {}
N -200 -40 3500 -40 {}
N -200 -300 -100 -300 {}
N -200 -240 -100 -240 {}
N -200 -180 -100 -180 {}
N -200 -500 60 -500 {}
N 120 -560 120 -640 {}
N 120 -410 120 -40 {}
N 120 -500 120 -485 {}
N 120 -485 120 -470 {}
N 80 -530 60 -530 {}
N 60 -530 60 -500 {}
N 60 -500 60 -440 {}
N 60 -440 80 -440 {}
N 120 -530 120 -560 {}
N 120 -440 120 -410 {}
N 120 -485 200 -485 {}
N 200 -485 200 -500 {}
N 200 -500 280 -500 {}
N 280 -500 360 -500 {}
N 420 -560 420 -640 {}
N 420 -410 420 -40 {}
N 420 -500 420 -485 {}
N 420 -485 420 -470 {}
N 380 -530 360 -530 {}
N 360 -530 360 -500 {}
N 360 -500 360 -440 {}
N 360 -440 380 -440 {}
N 420 -530 420 -560 {}
N 420 -440 420 -410 {}
N 420 -485 520 -485 {}
N 640 -590 640 -640 {}
N 780 -530 780 -640 {}
N 1020 -530 1020 -640 {}
N 820 -500 900 -500 {}
N 900 -500 980 -500 {}
N 780 -470 780 -440 {}
N 780 -440 780 -380 {}
N 640 -530 640 -440 {}
N 640 -440 780 -440 {}
N 780 -440 900 -440 {}
N 900 -440 900 -500 {}
N 1020 -470 1020 -425 {}
N 1020 -425 1020 -380 {}
N 780 -320 780 -290 {}
N 780 -290 900 -290 {}
N 900 -290 1020 -290 {}
N 1020 -290 1020 -320 {}
N 900 -290 900 -260 {}
N 900 -200 900 -185 {}
N 900 -185 900 -170 {}
N 900 -110 900 -40 {}
N 640 -560 640 -590 {}
N 780 -500 780 -530 {}
N 1020 -500 1020 -530 {}
N 900 -140 900 -110 {}
N 1160 -590 1160 -640 {}
N 1160 -530 1160 -425 {}
N 1160 -560 1160 -590 {}
N 1380 -590 1380 -640 {}
N 1380 -530 1380 -425 {}
N 1380 -560 1380 -590 {}
N 1020 -425 1160 -425 {}
N 1160 -425 1380 -425 {}
N 1620 -590 1620 -640 {}
N 1620 -530 1620 -290 {}
N 1620 -560 1620 -590 {}
N 1840 -590 1840 -640 {}
N 1840 -530 1840 -290 {}
N 1840 -560 1840 -590 {}
N 1020 -290 1620 -290 {}
N 1620 -290 1840 -290 {}
N 2090 -590 2090 -640 {}
N 2230 -530 2230 -640 {}
N 2470 -530 2470 -640 {}
N 2270 -500 2350 -500 {}
N 2350 -500 2430 -500 {}
N 2230 -470 2230 -440 {}
N 2230 -440 2230 -380 {}
N 2090 -530 2090 -440 {}
N 2090 -440 2230 -440 {}
N 2230 -440 2350 -440 {}
N 2350 -440 2350 -500 {}
N 2470 -470 2470 -425 {}
N 2470 -425 2470 -380 {}
N 2230 -320 2230 -290 {}
N 2230 -290 2350 -290 {}
N 2350 -290 2470 -290 {}
N 2470 -290 2470 -320 {}
N 2350 -290 2350 -260 {}
N 2350 -200 2350 -185 {}
N 2350 -185 2350 -170 {}
N 2350 -110 2350 -40 {}
N 2090 -560 2090 -590 {}
N 2230 -500 2230 -530 {}
N 2470 -500 2470 -530 {}
N 2350 -140 2350 -110 {}
N 2610 -590 2610 -640 {}
N 2610 -530 2610 -425 {}
N 2610 -560 2610 -590 {}
N 2830 -590 2830 -640 {}
N 2830 -530 2830 -425 {}
N 2830 -560 2830 -590 {}
N 2470 -425 2610 -425 {}
N 2610 -425 2830 -425 {}
N 3070 -590 3070 -640 {}
N 3070 -530 3070 -290 {}
N 3070 -560 3070 -590 {}
N 3290 -590 3290 -640 {}
N 3290 -530 3290 -290 {}
N 3290 -560 3290 -590 {}
N 2470 -290 3070 -290 {}
N 3070 -290 3290 -290 {}
N 3600 -560 3700 -560 {}
N 3600 -500 3700 -500 {}
N 3600 -440 3700 -440 {}
N 3600 -380 3700 -380 {}
T {pd buffer, light on pd} 20 -380 0 0 0.2 0.2 {}
T {six reset gates, two feet and 20
fF of drawn wire} 320 -330 0 0 0.2 0.2 {}
T {pair area sets the pair term} 540 -325 0 0 0.2 0.2 {}
T {low vt keeps the pair out of
triode, area for matching} 660 -620 0 0 0.2 0.2 {}
T {tail current slews the output
through its drawn wiring} 960 -240 0 0 0.2 0.2 {}
T {switch only, below the tail} 960 -150 0 0 0.2 0.2 {}
T {reset, small to keep the output
light} 1180 -500 0 0 0.2 0.2 {}
T {mirror reset, so the copies are
off at once after pd} 540 -385 0 0 0.2 0.2 {}
T {tail reset from pd until the next
se, so no pair device recharges a
floating tail} 1630 -270 0 0 0.2 0.2 {}
