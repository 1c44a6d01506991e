v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=a0}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=a1}
C {opin.sym} -400 -320 0 0 {name=p5 lab=sel0_b}
C {opin.sym} -400 -300 0 0 {name=p6 lab=sel1_b}
C {opin.sym} -400 -280 0 0 {name=p7 lab=sel2_b}
C {opin.sym} -400 -260 0 0 {name=p8 lab=sel3_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a0}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=a0_b}
T {twice n for a balanced edge} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l5 lab=a0}
C {lab_pin.sym} 720 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=a0_b}
C {lab_pin.sym} 720 30 0 1 {name=l8 lab=vss}
T {min width, decode settles in the low phase} 830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 1420 0 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1420 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l12 lab=a1_b}
T {twice n for a balanced edge} 1530 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 2120 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 lab=a1_b}
C {lab_pin.sym} 2120 30 0 1 {name=l16 lab=vss}
T {min width, decode settles in the low phase} 2230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l17 lab=a1_b}
C {lab_pin.sym} 20 160 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l20 lab=sel0_b}
T {drives four row nor inputs and 50 um of wire} 130 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l21 lab=a0_b}
C {lab_pin.sym} 720 160 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 720 130 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 720 190 0 1 {name=l24 lab=sel0_b}
T {drives four row nor inputs and 50 um of wire} 830 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 160 0 0 {name=l25 lab=a1_b}
C {lab_pin.sym} 1420 160 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1420 130 0 1 {name=l27 lab=sel0_b}
C {lab_pin.sym} 1420 190 0 1 {name=l28 lab=stack0}
T {two in series, doubled} 1530 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 160 0 0 {name=l29 lab=a0_b}
C {lab_pin.sym} 2120 160 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2120 130 0 1 {name=l31 lab=stack0}
C {lab_pin.sym} 2120 190 0 1 {name=l32 lab=vss}
T {two in series, doubled} 2230 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l33 lab=a1_b}
C {lab_pin.sym} 20 320 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l36 lab=sel1_b}
T {drives four row nor inputs and 50 um of wire} 130 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 320 0 0 {name=l37 lab=a0}
C {lab_pin.sym} 720 320 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 720 290 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 720 350 0 1 {name=l40 lab=sel1_b}
T {drives four row nor inputs and 50 um of wire} 830 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 320 0 0 {name=l41 lab=a1_b}
C {lab_pin.sym} 1420 320 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1420 290 0 1 {name=l43 lab=sel1_b}
C {lab_pin.sym} 1420 350 0 1 {name=l44 lab=stack1}
T {two in series, doubled} 1530 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 320 0 0 {name=l45 lab=a0}
C {lab_pin.sym} 2120 320 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2120 290 0 1 {name=l47 lab=stack1}
C {lab_pin.sym} 2120 350 0 1 {name=l48 lab=vss}
T {two in series, doubled} 2230 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l49 lab=a1}
C {lab_pin.sym} 20 480 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l52 lab=sel2_b}
T {drives four row nor inputs and 50 um of wire} 130 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 480 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 480 0 0 {name=l53 lab=a0_b}
C {lab_pin.sym} 720 480 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 720 450 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 720 510 0 1 {name=l56 lab=sel2_b}
T {drives four row nor inputs and 50 um of wire} 830 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 480 0 0 {name=l57 lab=a1}
C {lab_pin.sym} 1420 480 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1420 450 0 1 {name=l59 lab=sel2_b}
C {lab_pin.sym} 1420 510 0 1 {name=l60 lab=stack2}
T {two in series, doubled} 1530 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 480 0 0 {name=l61 lab=a0_b}
C {lab_pin.sym} 2120 480 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2120 450 0 1 {name=l63 lab=stack2}
C {lab_pin.sym} 2120 510 0 1 {name=l64 lab=vss}
T {two in series, doubled} 2230 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 640 0 0 {name=l65 lab=a1}
C {lab_pin.sym} 20 640 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 20 610 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 670 0 1 {name=l68 lab=sel3_b}
T {drives four row nor inputs and 50 um of wire} 130 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 640 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 640 0 0 {name=l69 lab=a0}
C {lab_pin.sym} 720 640 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 720 610 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 720 670 0 1 {name=l72 lab=sel3_b}
T {drives four row nor inputs and 50 um of wire} 830 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 640 0 0 {name=l73 lab=a1}
C {lab_pin.sym} 1420 640 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1420 610 0 1 {name=l75 lab=sel3_b}
C {lab_pin.sym} 1420 670 0 1 {name=l76 lab=stack3}
T {two in series, doubled} 1530 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 640 0 0 {name=l77 lab=a0}
C {lab_pin.sym} 2120 640 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2120 610 0 1 {name=l79 lab=stack3}
C {lab_pin.sym} 2120 670 0 1 {name=l80 lab=vss}
T {two in series, doubled} 2230 630 0 0 0.2 0.2 {}
