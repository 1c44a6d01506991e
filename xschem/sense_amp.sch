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
C {opin.sym} 2760 -560 0 0 {name=p7 lab=sa_out}
C {opin.sym} 2760 -500 0 0 {name=p8 lab=sa_outb}
C {opin.sym} 2760 -440 0 0 {name=p9 lab=mirror}
C {opin.sym} 2760 -380 0 0 {name=p10 lab=mirrorb}
C {sky130_fd_pr/nfet_01v8.sym} 660 -350 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 -350 0 1 {name=M2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -500 0 1 {name=M3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -500 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 -230 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 -140 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -350 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -350 0 1 {name=M12 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -500 0 1 {name=M13 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -500 0 0 {name=M14 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -230 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -140 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -560 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -560 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -560 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -560 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -560 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -560 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -560 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -560 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -560 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -560 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -440 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -530 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -440 0 0 {name=M33 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -530 0 0 {name=M34 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 -300 0 1 {name=l1 lab=se}
C {lab_pin.sym} -100 -240 0 1 {name=l2 lab=dl}
C {lab_pin.sym} -100 -180 0 1 {name=l3 lab=dlb}
C {lab_pin.sym} 120 -530 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 120 -440 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 200 -485 0 0 {name=l6 lab=pd_inv}
C {lab_pin.sym} 320 -530 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -440 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 420 -485 0 1 {name=l9 lab=pd_buf}
C {lab_pin.sym} 540 -440 0 0 {name=l10 lab=mirror}
C {lab_pin.sym} 800 -185 0 1 {name=l11 lab=foot_a}
C {lab_pin.sym} 640 -350 0 0 {name=l12 lab=dl}
C {lab_pin.sym} 960 -350 0 1 {name=l13 lab=dlb}
C {lab_pin.sym} 760 -230 0 0 {name=l14 lab=se}
C {lab_pin.sym} 760 -140 0 0 {name=l15 lab=pd_buf}
C {lab_pin.sym} 540 -560 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 680 -500 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 920 -500 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 680 -350 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 920 -350 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 800 -230 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 800 -140 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1020 -560 0 0 {name=l23 lab=se}
C {lab_pin.sym} 1060 -560 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1140 -560 0 0 {name=l25 lab=pd_buf}
C {lab_pin.sym} 1180 -560 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1180 -425 0 1 {name=l27 lab=sa_out}
C {lab_pin.sym} 1280 -560 0 0 {name=l28 lab=se}
C {lab_pin.sym} 1320 -560 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1400 -560 0 0 {name=l30 lab=pd_buf}
C {lab_pin.sym} 1440 -560 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1440 -290 0 1 {name=l32 lab=tail_a}
C {lab_pin.sym} 500 -560 0 0 {name=l33 lab=pd_buf}
C {lab_pin.sym} 1640 -440 0 0 {name=l34 lab=mirrorb}
C {lab_pin.sym} 1900 -185 0 1 {name=l35 lab=foot_b}
C {lab_pin.sym} 1740 -350 0 0 {name=l36 lab=dlb}
C {lab_pin.sym} 2060 -350 0 1 {name=l37 lab=dl}
C {lab_pin.sym} 1860 -230 0 0 {name=l38 lab=se}
C {lab_pin.sym} 1860 -140 0 0 {name=l39 lab=pd_buf}
C {lab_pin.sym} 1640 -560 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1780 -500 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 2020 -500 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1780 -350 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2020 -350 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1900 -230 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1900 -140 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2120 -560 0 0 {name=l47 lab=se}
C {lab_pin.sym} 2160 -560 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 2240 -560 0 0 {name=l49 lab=pd_buf}
C {lab_pin.sym} 2280 -560 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 2280 -425 0 1 {name=l51 lab=sa_outb}
C {lab_pin.sym} 2380 -560 0 0 {name=l52 lab=se}
C {lab_pin.sym} 2420 -560 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2500 -560 0 0 {name=l54 lab=pd_buf}
C {lab_pin.sym} 2540 -560 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2540 -290 0 1 {name=l56 lab=tail_b}
C {lab_pin.sym} 1600 -560 0 0 {name=l57 lab=pd_buf}
C {lab_pin.sym} 2660 -560 0 0 {name=l58 lab=sa_out}
C {lab_pin.sym} 2660 -500 0 0 {name=l59 lab=sa_outb}
C {lab_pin.sym} 2660 -440 0 0 {name=l60 lab=mirror}
C {lab_pin.sym} 2660 -380 0 0 {name=l61 lab=mirrorb}
N -200 -640 2760 -640 {}
N -200 -40 2760 -40 {}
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
N 120 -485 200 -485 {}
N 200 -485 200 -500 {}
N 200 -500 260 -500 {}
N 320 -560 320 -640 {}
N 320 -410 320 -40 {}
N 320 -500 320 -485 {}
N 320 -485 320 -470 {}
N 280 -530 260 -530 {}
N 260 -530 260 -500 {}
N 260 -500 260 -440 {}
N 260 -440 280 -440 {}
N 320 -485 420 -485 {}
N 540 -590 540 -640 {}
N 680 -530 680 -640 {}
N 920 -530 920 -640 {}
N 720 -500 800 -500 {}
N 800 -500 880 -500 {}
N 680 -470 680 -440 {}
N 680 -440 680 -380 {}
N 540 -530 540 -440 {}
N 540 -440 680 -440 {}
N 680 -440 800 -440 {}
N 800 -440 800 -500 {}
N 920 -470 920 -425 {}
N 920 -425 920 -380 {}
N 680 -320 680 -290 {}
N 680 -290 800 -290 {}
N 800 -290 920 -290 {}
N 920 -290 920 -320 {}
N 800 -290 800 -260 {}
N 800 -200 800 -185 {}
N 800 -185 800 -170 {}
N 800 -110 800 -40 {}
N 1060 -590 1060 -640 {}
N 1060 -530 1060 -425 {}
N 1180 -590 1180 -640 {}
N 1180 -530 1180 -425 {}
N 920 -425 1060 -425 {}
N 1060 -425 1180 -425 {}
N 1320 -590 1320 -640 {}
N 1320 -530 1320 -290 {}
N 1440 -590 1440 -640 {}
N 1440 -530 1440 -290 {}
N 920 -290 1320 -290 {}
N 1320 -290 1440 -290 {}
N 1640 -590 1640 -640 {}
N 1780 -530 1780 -640 {}
N 2020 -530 2020 -640 {}
N 1820 -500 1900 -500 {}
N 1900 -500 1980 -500 {}
N 1780 -470 1780 -440 {}
N 1780 -440 1780 -380 {}
N 1640 -530 1640 -440 {}
N 1640 -440 1780 -440 {}
N 1780 -440 1900 -440 {}
N 1900 -440 1900 -500 {}
N 2020 -470 2020 -425 {}
N 2020 -425 2020 -380 {}
N 1780 -320 1780 -290 {}
N 1780 -290 1900 -290 {}
N 1900 -290 2020 -290 {}
N 2020 -290 2020 -320 {}
N 1900 -290 1900 -260 {}
N 1900 -200 1900 -185 {}
N 1900 -185 1900 -170 {}
N 1900 -110 1900 -40 {}
N 2160 -590 2160 -640 {}
N 2160 -530 2160 -425 {}
N 2280 -590 2280 -640 {}
N 2280 -530 2280 -425 {}
N 2020 -425 2160 -425 {}
N 2160 -425 2280 -425 {}
N 2420 -590 2420 -640 {}
N 2420 -530 2420 -290 {}
N 2540 -590 2540 -640 {}
N 2540 -530 2540 -290 {}
N 2020 -290 2420 -290 {}
N 2420 -290 2540 -290 {}
N 2660 -560 2760 -560 {}
N 2660 -500 2760 -500 {}
N 2660 -440 2760 -440 {}
N 2660 -380 2760 -380 {}
T {pd buffer, light on pd} 20 -380 0 0 0.2 0.2 {}
T {six reset gates, two feet and 20
fF of drawn wire} 220 -330 0 0 0.2 0.2 {}
T {pair area sets the pair term} 600 -300 0 0 0.2 0.2 {}
T {low vt keeps the pair out of
triode, area for matching} 560 -620 0 0 0.2 0.2 {}
T {tail current slews the output
through its drawn wiring} 860 -240 0 0 0.2 0.2 {}
T {switch only, below the tail} 860 -150 0 0 0.2 0.2 {}
T {reset, small to keep the output
light} 1040 -480 0 0 0.2 0.2 {}
T {mirror reset, so the copies are
off at once after pd} 380 -420 0 0 0.2 0.2 {}
T {tail reset from pd until the next
se, so no pair device recharges a
floating tail} 1280 -360 0 0 0.2 0.2 {}
