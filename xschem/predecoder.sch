v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 0 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 60 0 0 {name=p3 lab=a0}
C {ipin.sym} -360 120 0 0 {name=p4 lab=a1}
C {opin.sym} 5580 660 0 0 {name=p5 lab=sel0_b}
C {opin.sym} 5580 720 0 0 {name=p6 lab=sel1_b}
C {opin.sym} 5580 780 0 0 {name=p7 lab=sel2_b}
C {opin.sym} 5580 200 0 0 {name=p8 lab=sel3_b}
C {sky130_fd_pr/pfet_01v8.sym} 220 130 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 270 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 130 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 270 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 130 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 130 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 270 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 410 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 130 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2980 130 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 270 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 410 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3620 130 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4040 130 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3620 270 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3620 410 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4680 130 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5100 130 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4680 270 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4680 410 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 200 0 0 {name=l1 lab=a0}
C {lab_pin.sym} 640 200 0 1 {name=l2 lab=a0_b}
C {lab_pin.sym} 810 200 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 1280 200 0 1 {name=l4 lab=a1_b}
C {lab_pin.sym} 1520 270 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 1520 340 0 1 {name=l6 lab=stack0}
C {lab_pin.sym} 1900 130 0 0 {name=l7 lab=a0_b}
C {lab_pin.sym} 1480 410 0 0 {name=l8 lab=a0_b}
C {lab_pin.sym} 2340 200 0 1 {name=l9 lab=sel0_b}
C {lab_pin.sym} 2580 270 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 2580 340 0 1 {name=l11 lab=stack1}
C {lab_pin.sym} 2510 200 0 0 {name=l12 lab=a1_b}
C {lab_pin.sym} 2960 130 0 0 {name=l13 lab=a0}
C {lab_pin.sym} 2540 410 0 0 {name=l14 lab=a0}
C {lab_pin.sym} 3400 200 0 1 {name=l15 lab=sel1_b}
C {lab_pin.sym} 3640 270 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 3640 340 0 1 {name=l17 lab=stack2}
C {lab_pin.sym} 3570 200 0 0 {name=l18 lab=a1}
C {lab_pin.sym} 4020 130 0 0 {name=l19 lab=a0_b}
C {lab_pin.sym} 3600 410 0 0 {name=l20 lab=a0_b}
C {lab_pin.sym} 4460 200 0 1 {name=l21 lab=sel2_b}
C {lab_pin.sym} 4700 270 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 4700 340 0 1 {name=l23 lab=stack3}
C {lab_pin.sym} 4630 200 0 0 {name=l24 lab=a1}
C {lab_pin.sym} 5080 130 0 0 {name=l25 lab=a0}
C {lab_pin.sym} 4660 410 0 0 {name=l26 lab=a0}
C {lab_pin.sym} 40 0 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 40 540 0 0 {name=l28 lab=vss}
C {lab_pin.sym} -280 -60 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -280 0 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -280 60 0 1 {name=l31 lab=a0}
C {lab_pin.sym} -280 120 0 1 {name=l32 lab=a1}
C {lab_pin.sym} 5500 660 0 0 {name=l33 lab=sel0_b}
C {lab_pin.sym} 5500 720 0 0 {name=l34 lab=sel1_b}
C {lab_pin.sym} 5500 780 0 0 {name=l35 lab=sel2_b}
N 240 60 240 100 {}
N 240 160 240 200 {}
N 240 130 240 100 {}
N 240 60 240 0 {}
N 240 200 240 240 {}
N 240 300 240 340 {}
N 240 270 240 300 {}
N 240 340 240 540 {}
N 200 130 170 130 {}
N 200 270 170 270 {}
N 170 130 170 200 {}
N 170 200 170 270 {}
N 240 200 640 200 {}
N 880 60 880 100 {}
N 880 160 880 200 {}
N 880 130 880 100 {}
N 880 60 880 0 {}
N 880 200 880 240 {}
N 880 300 880 340 {}
N 880 270 880 300 {}
N 880 340 880 540 {}
N 840 130 810 130 {}
N 840 270 810 270 {}
N 810 130 810 200 {}
N 810 200 810 270 {}
N 880 200 1280 200 {}
N 1520 60 1520 100 {}
N 1520 160 1520 200 {}
N 1520 130 1520 100 {}
N 1940 60 1940 100 {}
N 1940 160 1940 200 {}
N 1940 130 1940 100 {}
N 1520 60 1940 60 {}
N 1520 200 1940 200 {}
N 1520 60 1520 0 {}
N 1520 200 1520 240 {}
N 1520 300 1520 340 {}
N 1520 340 1520 380 {}
N 1520 440 1520 480 {}
N 1520 410 1520 440 {}
N 1520 480 1520 540 {}
N 1480 130 1450 130 {}
N 1480 270 1450 270 {}
N 1450 130 1450 200 {}
N 1450 200 1450 270 {}
N 1280 200 1450 200 {}
N 1520 200 2340 200 {}
N 2580 60 2580 100 {}
N 2580 160 2580 200 {}
N 2580 130 2580 100 {}
N 3000 60 3000 100 {}
N 3000 160 3000 200 {}
N 3000 130 3000 100 {}
N 2580 60 3000 60 {}
N 2580 200 3000 200 {}
N 2580 60 2580 0 {}
N 2580 200 2580 240 {}
N 2580 300 2580 340 {}
N 2580 340 2580 380 {}
N 2580 440 2580 480 {}
N 2580 410 2580 440 {}
N 2580 480 2580 540 {}
N 2540 130 2510 130 {}
N 2540 270 2510 270 {}
N 2510 130 2510 200 {}
N 2510 200 2510 270 {}
N 2580 200 3400 200 {}
N 3640 60 3640 100 {}
N 3640 160 3640 200 {}
N 3640 130 3640 100 {}
N 4060 60 4060 100 {}
N 4060 160 4060 200 {}
N 4060 130 4060 100 {}
N 3640 60 4060 60 {}
N 3640 200 4060 200 {}
N 3640 60 3640 0 {}
N 3640 200 3640 240 {}
N 3640 300 3640 340 {}
N 3640 340 3640 380 {}
N 3640 440 3640 480 {}
N 3640 410 3640 440 {}
N 3640 480 3640 540 {}
N 3600 130 3570 130 {}
N 3600 270 3570 270 {}
N 3570 130 3570 200 {}
N 3570 200 3570 270 {}
N 3640 200 4460 200 {}
N 4700 60 4700 100 {}
N 4700 160 4700 200 {}
N 4700 130 4700 100 {}
N 5120 60 5120 100 {}
N 5120 160 5120 200 {}
N 5120 130 5120 100 {}
N 4700 60 5120 60 {}
N 4700 200 5120 200 {}
N 4700 60 4700 0 {}
N 4700 200 4700 240 {}
N 4700 300 4700 340 {}
N 4700 340 4700 380 {}
N 4700 440 4700 480 {}
N 4700 410 4700 440 {}
N 4700 480 4700 540 {}
N 4660 130 4630 130 {}
N 4660 270 4630 270 {}
N 4630 130 4630 200 {}
N 4630 200 4630 270 {}
N 4700 200 5580 200 {}
N 40 0 5480 0 {}
N 40 540 5480 540 {}
N -360 -60 -280 -60 {}
N -360 0 -280 0 {}
N -360 60 -280 60 {}
N -360 120 -280 120 {}
N 5500 660 5580 660 {}
N 5500 720 5580 720 {}
N 5500 780 5580 780 {}
T {a0 inverter} 40 -70 0 0 0.3 0.3 {}
T {twice n for a balanced edge} 350 119 0 0 0.2 0.2 {}
T {min width, decode settles in
the low phase} 350 252 0 0 0.2 0.2 {}
T {a1 inverter} 680 -70 0 0 0.3 0.3 {}
T {twice n for a balanced edge} 990 119 0 0 0.2 0.2 {}
T {min width, decode settles in
the low phase} 990 252 0 0 0.2 0.2 {}
T {sel0 nand} 1320 -70 0 0 0.3 0.3 {}
T {drives four row nor inputs and
50 um of wire} 1630 112 0 0 0.2 0.2 {}
T {drives four row nor inputs and
50 um of wire} 2050 112 0 0 0.2 0.2 {}
T {two in series, doubled} 1630 259 0 0 0.2 0.2 {}
T {two in series, doubled} 1630 399 0 0 0.2 0.2 {}
T {sel1 nand} 2380 -70 0 0 0.3 0.3 {}
T {drives four row nor inputs and
50 um of wire} 2690 112 0 0 0.2 0.2 {}
T {drives four row nor inputs and
50 um of wire} 3110 112 0 0 0.2 0.2 {}
T {two in series, doubled} 2690 259 0 0 0.2 0.2 {}
T {two in series, doubled} 2690 399 0 0 0.2 0.2 {}
T {sel2 nand} 3440 -70 0 0 0.3 0.3 {}
T {drives four row nor inputs and
50 um of wire} 3750 112 0 0 0.2 0.2 {}
T {drives four row nor inputs and
50 um of wire} 4170 112 0 0 0.2 0.2 {}
T {two in series, doubled} 3750 259 0 0 0.2 0.2 {}
T {two in series, doubled} 3750 399 0 0 0.2 0.2 {}
T {sel3 nand} 4500 -70 0 0 0.3 0.3 {}
T {drives four row nor inputs and
50 um of wire} 4810 112 0 0 0.2 0.2 {}
T {drives four row nor inputs and
50 um of wire} 5230 112 0 0 0.2 0.2 {}
T {two in series, doubled} 4810 259 0 0 0.2 0.2 {}
T {two in series, doubled} 4810 399 0 0 0.2 0.2 {}
