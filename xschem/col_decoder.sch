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
C {ipin.sym} -400 -320 0 0 {name=p5 lab=wlen}
C {opin.sym} -400 -300 0 0 {name=p6 lab=csel0}
C {opin.sym} -400 -280 0 0 {name=p7 lab=csel1}
C {opin.sym} -400 -260 0 0 {name=p8 lab=csel2}
C {opin.sym} -400 -240 0 0 {name=p9 lab=csel3}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l17 lab=wlen}
C {lab_pin.sym} 20 160 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l20 lab=csel0_b}
T {min width, light wlen load} 130 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l21 lab=a1_b}
C {lab_pin.sym} 720 160 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 720 130 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 720 190 0 1 {name=l24 lab=csel0_b}
T {min width, address static in the access} 830 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 160 0 0 {name=l25 lab=a0_b}
C {lab_pin.sym} 1420 160 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1420 130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1420 190 0 1 {name=l28 lab=csel0_b}
T {min width, address static in the access} 1530 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l29 lab=wlen}
C {lab_pin.sym} 20 320 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 20 290 0 1 {name=l31 lab=csel0_b}
C {lab_pin.sym} 20 350 0 1 {name=l32 lab=top0}
T {wlen next to the output, it arrives last} 130 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 320 0 0 {name=l33 lab=a1_b}
C {lab_pin.sym} 720 320 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 720 290 0 1 {name=l35 lab=top0}
C {lab_pin.sym} 720 350 0 1 {name=l36 lab=bottom0}
T {three in series for the select rise} 830 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 320 0 0 {name=l37 lab=a0_b}
C {lab_pin.sym} 1420 320 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1420 290 0 1 {name=l39 lab=bottom0}
C {lab_pin.sym} 1420 350 0 1 {name=l40 lab=vss}
T {three in series for the select rise} 1530 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l41 lab=csel0_b}
C {lab_pin.sym} 20 480 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l44 lab=csel0}
T {four mux cells and 100 um of wire} 130 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 480 0 0 {name=l45 lab=csel0_b}
C {lab_pin.sym} 720 480 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 720 450 0 1 {name=l47 lab=csel0}
C {lab_pin.sym} 720 510 0 1 {name=l48 lab=vss}
T {half the pull-up, fall is not critical} 830 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 640 0 0 {name=l49 lab=wlen}
C {lab_pin.sym} 20 640 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 20 610 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 670 0 1 {name=l52 lab=csel1_b}
T {min width, light wlen load} 130 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 640 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 640 0 0 {name=l53 lab=a1_b}
C {lab_pin.sym} 720 640 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 720 610 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 720 670 0 1 {name=l56 lab=csel1_b}
T {min width, address static in the access} 830 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 640 0 0 {name=l57 lab=a0}
C {lab_pin.sym} 1420 640 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1420 610 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1420 670 0 1 {name=l60 lab=csel1_b}
T {min width, address static in the access} 1530 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l61 lab=wlen}
C {lab_pin.sym} 20 800 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 20 770 0 1 {name=l63 lab=csel1_b}
C {lab_pin.sym} 20 830 0 1 {name=l64 lab=top1}
T {wlen next to the output, it arrives last} 130 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 800 0 0 {name=l65 lab=a1_b}
C {lab_pin.sym} 720 800 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 720 770 0 1 {name=l67 lab=top1}
C {lab_pin.sym} 720 830 0 1 {name=l68 lab=bottom1}
T {three in series for the select rise} 830 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 800 0 0 {name=l69 lab=a0}
C {lab_pin.sym} 1420 800 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1420 770 0 1 {name=l71 lab=bottom1}
C {lab_pin.sym} 1420 830 0 1 {name=l72 lab=vss}
T {three in series for the select rise} 1530 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 960 0 0 {name=l73 lab=csel1_b}
C {lab_pin.sym} 20 960 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 990 0 1 {name=l76 lab=csel1}
T {four mux cells and 100 um of wire} 130 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 960 0 0 {name=l77 lab=csel1_b}
C {lab_pin.sym} 720 960 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 720 930 0 1 {name=l79 lab=csel1}
C {lab_pin.sym} 720 990 0 1 {name=l80 lab=vss}
T {half the pull-up, fall is not critical} 830 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1120 0 0 {name=l81 lab=wlen}
C {lab_pin.sym} 20 1120 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 20 1090 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1150 0 1 {name=l84 lab=csel2_b}
T {min width, light wlen load} 130 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1120 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1120 0 0 {name=l85 lab=a1}
C {lab_pin.sym} 720 1120 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 720 1090 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 720 1150 0 1 {name=l88 lab=csel2_b}
T {min width, address static in the access} 830 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1120 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1120 0 0 {name=l89 lab=a0_b}
C {lab_pin.sym} 1420 1120 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1420 1090 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1420 1150 0 1 {name=l92 lab=csel2_b}
T {min width, address static in the access} 1530 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1280 0 0 {name=l93 lab=wlen}
C {lab_pin.sym} 20 1280 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 20 1250 0 1 {name=l95 lab=csel2_b}
C {lab_pin.sym} 20 1310 0 1 {name=l96 lab=top2}
T {wlen next to the output, it arrives last} 130 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1280 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1280 0 0 {name=l97 lab=a1}
C {lab_pin.sym} 720 1280 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 720 1250 0 1 {name=l99 lab=top2}
C {lab_pin.sym} 720 1310 0 1 {name=l100 lab=bottom2}
T {three in series for the select rise} 830 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1280 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1280 0 0 {name=l101 lab=a0_b}
C {lab_pin.sym} 1420 1280 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1420 1250 0 1 {name=l103 lab=bottom2}
C {lab_pin.sym} 1420 1310 0 1 {name=l104 lab=vss}
T {three in series for the select rise} 1530 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1440 0 0 {name=l105 lab=csel2_b}
C {lab_pin.sym} 20 1440 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 20 1410 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1470 0 1 {name=l108 lab=csel2}
T {four mux cells and 100 um of wire} 130 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1440 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1440 0 0 {name=l109 lab=csel2_b}
C {lab_pin.sym} 720 1440 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 720 1410 0 1 {name=l111 lab=csel2}
C {lab_pin.sym} 720 1470 0 1 {name=l112 lab=vss}
T {half the pull-up, fall is not critical} 830 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l113 lab=wlen}
C {lab_pin.sym} 20 1600 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 20 1570 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1630 0 1 {name=l116 lab=csel3_b}
T {min width, light wlen load} 130 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1600 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1600 0 0 {name=l117 lab=a1}
C {lab_pin.sym} 720 1600 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 720 1570 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 720 1630 0 1 {name=l120 lab=csel3_b}
T {min width, address static in the access} 830 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1600 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1600 0 0 {name=l121 lab=a0}
C {lab_pin.sym} 1420 1600 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1420 1570 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1420 1630 0 1 {name=l124 lab=csel3_b}
T {min width, address static in the access} 1530 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1760 0 0 {name=l125 lab=wlen}
C {lab_pin.sym} 20 1760 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 20 1730 0 1 {name=l127 lab=csel3_b}
C {lab_pin.sym} 20 1790 0 1 {name=l128 lab=top3}
T {wlen next to the output, it arrives last} 130 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1760 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1760 0 0 {name=l129 lab=a1}
C {lab_pin.sym} 720 1760 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 720 1730 0 1 {name=l131 lab=top3}
C {lab_pin.sym} 720 1790 0 1 {name=l132 lab=bottom3}
T {three in series for the select rise} 830 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1760 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1760 0 0 {name=l133 lab=a0}
C {lab_pin.sym} 1420 1760 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1420 1730 0 1 {name=l135 lab=bottom3}
C {lab_pin.sym} 1420 1790 0 1 {name=l136 lab=vss}
T {three in series for the select rise} 1530 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=M35 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1920 0 0 {name=l137 lab=csel3_b}
C {lab_pin.sym} 20 1920 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 20 1890 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 20 1950 0 1 {name=l140 lab=csel3}
T {four mux cells and 100 um of wire} 130 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1920 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1920 0 0 {name=l141 lab=csel3_b}
C {lab_pin.sym} 720 1920 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 720 1890 0 1 {name=l143 lab=csel3}
C {lab_pin.sym} 720 1950 0 1 {name=l144 lab=vss}
T {half the pull-up, fall is not critical} 830 1910 0 0 0.2 0.2 {}
