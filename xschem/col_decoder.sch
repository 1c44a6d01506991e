v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tcl/schematic.tcl from xschem/devices/col_decoder.txt, edit the table} -400 -480 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vdd_colpre}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=a0}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=a1}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=wlen}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=pre_b}
C {opin.sym} -400 -260 0 0 {name=p8 lab=csel0_b}
C {opin.sym} -400 -240 0 0 {name=p9 lab=csel1_b}
C {opin.sym} -400 -220 0 0 {name=p10 lab=csel2_b}
C {opin.sym} -400 -200 0 0 {name=p11 lab=csel3_b}
C {opin.sym} -400 -180 0 0 {name=p12 lab=dsel_b}
C {opin.sym} -400 -160 0 0 {name=p13 lab=csel0}
C {opin.sym} -400 -140 0 0 {name=p14 lab=csel1}
C {opin.sym} -400 -120 0 0 {name=p15 lab=csel2}
C {opin.sym} -400 -100 0 0 {name=p16 lab=csel3}
C {opin.sym} -400 -80 0 0 {name=p17 lab=pre0_b}
C {opin.sym} -400 -60 0 0 {name=p18 lab=pre1_b}
C {opin.sym} -400 -40 0 0 {name=p19 lab=pre2_b}
C {opin.sym} -400 -20 0 0 {name=p20 lab=pre3_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=a0_b}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=a0}
T {twice n for a balanced edge} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=a0_b}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=a0}
T {min width, decode settles in the low phase} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=a1_b}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=a1}
T {twice n for a balanced edge} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=a1_b}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=a1}
T {min width, decode settles in the low phase} 940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=dec0_p}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=a1}
T {series pair, the decode settles in the low phase} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=dec0_p}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=dec0}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=a0}
T {series pair, the decode settles in the low phase} 1540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=dec0}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=a1}
T {min width, static in the access} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=dec0}
C {lab_pin.sym} 320 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=a0}
T {min width, static in the access} 340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 230 0 1 {name=l34 lab=dec1_p}
C {lab_pin.sym} 620 200 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l36 lab=a1}
T {series pair, the decode settles in the low phase} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=dec1_p}
C {lab_pin.sym} 920 230 0 1 {name=l38 lab=dec1}
C {lab_pin.sym} 920 200 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l40 lab=a0_b}
T {series pair, the decode settles in the low phase} 940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l41 lab=dec1}
C {lab_pin.sym} 1220 230 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l44 lab=a1}
T {min width, static in the access} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l45 lab=dec1}
C {lab_pin.sym} 1520 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l48 lab=a0_b}
T {min width, static in the access} 1540 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l50 lab=dec2_p}
C {lab_pin.sym} 20 400 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l52 lab=a1_b}
T {series pair, the decode settles in the low phase} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l53 lab=dec2_p}
C {lab_pin.sym} 320 430 0 1 {name=l54 lab=dec2}
C {lab_pin.sym} 320 400 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l56 lab=a0}
T {series pair, the decode settles in the low phase} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=dec2}
C {lab_pin.sym} 620 430 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l60 lab=a1_b}
T {min width, static in the access} 640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l61 lab=dec2}
C {lab_pin.sym} 920 430 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l64 lab=a0}
T {min width, static in the access} 940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l66 lab=dec3_p}
C {lab_pin.sym} 1220 400 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l68 lab=a1_b}
T {series pair, the decode settles in the low phase} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l69 lab=dec3_p}
C {lab_pin.sym} 1520 430 0 1 {name=l70 lab=dec3}
C {lab_pin.sym} 1520 400 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l72 lab=a0_b}
T {series pair, the decode settles in the low phase} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=dec3}
C {lab_pin.sym} 20 630 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l76 lab=a1_b}
T {min width, static in the access} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l77 lab=dec3}
C {lab_pin.sym} 320 630 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l80 lab=a0_b}
T {min width, static in the access} 340 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 620 630 0 1 {name=l82 lab=csel0_b}
C {lab_pin.sym} 620 600 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l84 lab=wlen}
T {ends the local wordlines, 16 nor inputs and 48 um of line} 640 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 920 630 0 1 {name=l86 lab=csel0_b}
C {lab_pin.sym} 920 600 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l88 lab=dec0}
T {min width, the decode is static in the access} 940 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M23 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l89 lab=csel0_b}
C {lab_pin.sym} 1220 630 0 1 {name=l90 lab=csel0_stack}
C {lab_pin.sym} 1220 600 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l92 lab=wlen}
T {wlen next to the output, it arrives last} 1240 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M24 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l93 lab=csel0_stack}
C {lab_pin.sym} 1520 630 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l96 lab=dec0}
T {two in series pull 16 nor inputs and 48 um of line} 1540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M25 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l98 lab=csel0}
C {lab_pin.sym} 20 800 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l100 lab=csel0_b}
T {four mux cells and 100 um of wire} 40 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M26 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l101 lab=csel0}
C {lab_pin.sym} 320 830 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l104 lab=csel0_b}
T {half the pull-up, fall is not critical} 340 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 620 830 0 1 {name=l106 lab=csel1_b}
C {lab_pin.sym} 620 800 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l108 lab=wlen}
T {ends the local wordlines, 16 nor inputs and 48 um of line} 640 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 920 830 0 1 {name=l110 lab=csel1_b}
C {lab_pin.sym} 920 800 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l112 lab=dec1}
T {min width, the decode is static in the access} 940 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M29 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l113 lab=csel1_b}
C {lab_pin.sym} 1220 830 0 1 {name=l114 lab=csel1_stack}
C {lab_pin.sym} 1220 800 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l116 lab=wlen}
T {wlen next to the output, it arrives last} 1240 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M30 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l117 lab=csel1_stack}
C {lab_pin.sym} 1520 830 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1520 800 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1480 800 0 0 {name=l120 lab=dec1}
T {two in series pull 16 nor inputs and 48 um of line} 1540 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M31 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l122 lab=csel1}
C {lab_pin.sym} 20 1000 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l124 lab=csel1_b}
T {four mux cells and 100 um of wire} 40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=M32 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l125 lab=csel1}
C {lab_pin.sym} 320 1030 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l128 lab=csel1_b}
T {half the pull-up, fall is not critical} 340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 620 1030 0 1 {name=l130 lab=csel2_b}
C {lab_pin.sym} 620 1000 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l132 lab=wlen}
T {ends the local wordlines, 16 nor inputs and 48 um of line} 640 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 920 1030 0 1 {name=l134 lab=csel2_b}
C {lab_pin.sym} 920 1000 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=l136 lab=dec2}
T {min width, the decode is static in the access} 940 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M35 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l137 lab=csel2_b}
C {lab_pin.sym} 1220 1030 0 1 {name=l138 lab=csel2_stack}
C {lab_pin.sym} 1220 1000 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l140 lab=wlen}
T {wlen next to the output, it arrives last} 1240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M36 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l141 lab=csel2_stack}
C {lab_pin.sym} 1520 1030 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1480 1000 0 0 {name=l144 lab=dec2}
T {two in series pull 16 nor inputs and 48 um of line} 1540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M37 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l146 lab=csel2}
C {lab_pin.sym} 20 1200 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l148 lab=csel2_b}
T {four mux cells and 100 um of wire} 40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M38 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l149 lab=csel2}
C {lab_pin.sym} 320 1230 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l152 lab=csel2_b}
T {half the pull-up, fall is not critical} 340 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 620 1230 0 1 {name=l154 lab=csel3_b}
C {lab_pin.sym} 620 1200 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l156 lab=wlen}
T {ends the local wordlines, 16 nor inputs and 48 um of line} 640 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 920 1230 0 1 {name=l158 lab=csel3_b}
C {lab_pin.sym} 920 1200 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 880 1200 0 0 {name=l160 lab=dec3}
T {min width, the decode is static in the access} 940 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M41 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l161 lab=csel3_b}
C {lab_pin.sym} 1220 1230 0 1 {name=l162 lab=csel3_stack}
C {lab_pin.sym} 1220 1200 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l164 lab=wlen}
T {wlen next to the output, it arrives last} 1240 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M42 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l165 lab=csel3_stack}
C {lab_pin.sym} 1520 1230 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1520 1200 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1480 1200 0 0 {name=l168 lab=dec3}
T {two in series pull 16 nor inputs and 48 um of line} 1540 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M43 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 20 1430 0 1 {name=l170 lab=csel3}
C {lab_pin.sym} 20 1400 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l172 lab=csel3_b}
T {four mux cells and 100 um of wire} 40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=M44 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l173 lab=csel3}
C {lab_pin.sym} 320 1430 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 320 1400 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 280 1400 0 0 {name=l176 lab=csel3_b}
T {half the pull-up, fall is not critical} 340 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 620 1430 0 1 {name=l178 lab=dsel_b}
C {lab_pin.sym} 620 1400 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 580 1400 0 0 {name=l180 lab=wlen}
T {half a column select, for a little over half a select line's load} 640 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 920 1430 0 1 {name=l182 lab=dsel_b}
C {lab_pin.sym} 920 1400 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 880 1400 0 0 {name=l184 lab=vdd}
T {decode input tied true, off; min width} 940 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M47 L=0.15 W=0.8 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l185 lab=dsel_b}
C {lab_pin.sym} 1220 1430 0 1 {name=l186 lab=dummy_stack}
C {lab_pin.sym} 1220 1400 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l188 lab=wlen}
T {half a column select} 1240 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=M48 L=0.15 W=0.8 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l189 lab=dummy_stack}
C {lab_pin.sym} 1520 1430 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 1520 1400 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1480 1400 0 0 {name=l192 lab=vdd}
T {decode input tied true, on} 1540 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M49 L=0.15 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 20 1630 0 1 {name=l194 lab=dummy_csel}
C {lab_pin.sym} 20 1600 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l196 lab=dsel_b}
T {half the mux select inverter, its load on the line} 40 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l197 lab=dummy_csel}
C {lab_pin.sym} 320 1630 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 320 1600 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 280 1600 0 0 {name=l200 lab=dsel_b}
T {min width, a little over half the mux select inverter} 340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=M51 L=0.15 W=3.78 nf=1 mult=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 620 1630 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 620 1600 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 580 1600 0 0 {name=l204 lab=dsel_b}
T {gates of nine deselected nor inputs, 0.42 each} 640 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=M52 L=0.15 W=3.78 nf=1 mult=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 920 1630 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 920 1600 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 880 1600 0 0 {name=l208 lab=dsel_b}
T {gates of nine deselected nor inputs, 0.42 each} 940 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l209 lab=vdd_colpre}
C {lab_pin.sym} 1220 1630 0 1 {name=l210 lab=pre0_n}
C {lab_pin.sym} 1220 1600 0 1 {name=l211 lab=vdd_colpre}
C {lab_pin.sym} 1180 1600 0 0 {name=l212 lab=pre_b}
T {min width, light pre_b load} 1240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l213 lab=vdd_colpre}
C {lab_pin.sym} 1520 1630 0 1 {name=l214 lab=pre0_n}
C {lab_pin.sym} 1520 1600 0 1 {name=l215 lab=vdd_colpre}
C {lab_pin.sym} 1480 1600 0 0 {name=l216 lab=dec0}
T {min width, the decode is static in the access} 1540 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M55 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l217 lab=pre0_n}
C {lab_pin.sym} 20 1830 0 1 {name=l218 lab=pre0_stack}
C {lab_pin.sym} 20 1800 0 1 {name=l219 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l220 lab=pre_b}
T {pre_b next to the output, it arrives last} 40 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=M56 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l221 lab=pre0_stack}
C {lab_pin.sym} 320 1830 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 320 1800 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 280 1800 0 0 {name=l224 lab=dec0}
T {two in series, doubled} 340 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=M57 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l225 lab=vdd_colpre}
C {lab_pin.sym} 620 1830 0 1 {name=l226 lab=pre0_b}
C {lab_pin.sym} 620 1800 0 1 {name=l227 lab=vdd_colpre}
C {lab_pin.sym} 580 1800 0 0 {name=l228 lab=pre0_n}
T {12 precharge gates and 64 um of wire, off before the wordline rises} 640 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=M58 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l229 lab=pre0_b}
C {lab_pin.sym} 920 1830 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 920 1800 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 880 1800 0 0 {name=l232 lab=pre0_n}
T {half the pull-up, the bitlines are restored in the low phase} 940 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l233 lab=vdd_colpre}
C {lab_pin.sym} 1220 1830 0 1 {name=l234 lab=pre1_n}
C {lab_pin.sym} 1220 1800 0 1 {name=l235 lab=vdd_colpre}
C {lab_pin.sym} 1180 1800 0 0 {name=l236 lab=pre_b}
T {min width, light pre_b load} 1240 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l237 lab=vdd_colpre}
C {lab_pin.sym} 1520 1830 0 1 {name=l238 lab=pre1_n}
C {lab_pin.sym} 1520 1800 0 1 {name=l239 lab=vdd_colpre}
C {lab_pin.sym} 1480 1800 0 0 {name=l240 lab=dec1}
T {min width, the decode is static in the access} 1540 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M61 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l241 lab=pre1_n}
C {lab_pin.sym} 20 2030 0 1 {name=l242 lab=pre1_stack}
C {lab_pin.sym} 20 2000 0 1 {name=l243 lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l244 lab=pre_b}
T {pre_b next to the output, it arrives last} 40 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=M62 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l245 lab=pre1_stack}
C {lab_pin.sym} 320 2030 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 320 2000 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 280 2000 0 0 {name=l248 lab=dec1}
T {two in series, doubled} 340 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=M63 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l249 lab=vdd_colpre}
C {lab_pin.sym} 620 2030 0 1 {name=l250 lab=pre1_b}
C {lab_pin.sym} 620 2000 0 1 {name=l251 lab=vdd_colpre}
C {lab_pin.sym} 580 2000 0 0 {name=l252 lab=pre1_n}
T {12 precharge gates and 64 um of wire, off before the wordline rises} 640 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=M64 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l253 lab=pre1_b}
C {lab_pin.sym} 920 2030 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 920 2000 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 880 2000 0 0 {name=l256 lab=pre1_n}
T {half the pull-up, the bitlines are restored in the low phase} 940 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l257 lab=vdd_colpre}
C {lab_pin.sym} 1220 2030 0 1 {name=l258 lab=pre2_n}
C {lab_pin.sym} 1220 2000 0 1 {name=l259 lab=vdd_colpre}
C {lab_pin.sym} 1180 2000 0 0 {name=l260 lab=pre_b}
T {min width, light pre_b load} 1240 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2000 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l261 lab=vdd_colpre}
C {lab_pin.sym} 1520 2030 0 1 {name=l262 lab=pre2_n}
C {lab_pin.sym} 1520 2000 0 1 {name=l263 lab=vdd_colpre}
C {lab_pin.sym} 1480 2000 0 0 {name=l264 lab=dec2}
T {min width, the decode is static in the access} 1540 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M67 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l265 lab=pre2_n}
C {lab_pin.sym} 20 2230 0 1 {name=l266 lab=pre2_stack}
C {lab_pin.sym} 20 2200 0 1 {name=l267 lab=vss}
C {lab_pin.sym} -20 2200 0 0 {name=l268 lab=pre_b}
T {pre_b next to the output, it arrives last} 40 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2200 0 0 {name=M68 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l269 lab=pre2_stack}
C {lab_pin.sym} 320 2230 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 320 2200 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 280 2200 0 0 {name=l272 lab=dec2}
T {two in series, doubled} 340 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=M69 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l273 lab=vdd_colpre}
C {lab_pin.sym} 620 2230 0 1 {name=l274 lab=pre2_b}
C {lab_pin.sym} 620 2200 0 1 {name=l275 lab=vdd_colpre}
C {lab_pin.sym} 580 2200 0 0 {name=l276 lab=pre2_n}
T {12 precharge gates and 64 um of wire, off before the wordline rises} 640 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=M70 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=l277 lab=pre2_b}
C {lab_pin.sym} 920 2230 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 920 2200 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 880 2200 0 0 {name=l280 lab=pre2_n}
T {half the pull-up, the bitlines are restored in the low phase} 940 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2200 0 0 {name=M71 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l281 lab=vdd_colpre}
C {lab_pin.sym} 1220 2230 0 1 {name=l282 lab=pre3_n}
C {lab_pin.sym} 1220 2200 0 1 {name=l283 lab=vdd_colpre}
C {lab_pin.sym} 1180 2200 0 0 {name=l284 lab=pre_b}
T {min width, light pre_b load} 1240 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2200 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=l285 lab=vdd_colpre}
C {lab_pin.sym} 1520 2230 0 1 {name=l286 lab=pre3_n}
C {lab_pin.sym} 1520 2200 0 1 {name=l287 lab=vdd_colpre}
C {lab_pin.sym} 1480 2200 0 0 {name=l288 lab=dec3}
T {min width, the decode is static in the access} 1540 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M73 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l289 lab=pre3_n}
C {lab_pin.sym} 20 2430 0 1 {name=l290 lab=pre3_stack}
C {lab_pin.sym} 20 2400 0 1 {name=l291 lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=l292 lab=pre_b}
T {pre_b next to the output, it arrives last} 40 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=M74 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l293 lab=pre3_stack}
C {lab_pin.sym} 320 2430 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 320 2400 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 280 2400 0 0 {name=l296 lab=dec3}
T {two in series, doubled} 340 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=M75 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l297 lab=vdd_colpre}
C {lab_pin.sym} 620 2430 0 1 {name=l298 lab=pre3_b}
C {lab_pin.sym} 620 2400 0 1 {name=l299 lab=vdd_colpre}
C {lab_pin.sym} 580 2400 0 0 {name=l300 lab=pre3_n}
T {12 precharge gates and 64 um of wire, off before the wordline rises} 640 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=M76 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=l301 lab=pre3_b}
C {lab_pin.sym} 920 2430 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 920 2400 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 880 2400 0 0 {name=l304 lab=pre3_n}
T {half the pull-up, the bitlines are restored in the low phase} 940 2350 0 0 0.2 0.2 {}
T {dec0 to dec3 decode a1 and a0 statically, so the select gates are two-input and csel_b needs only two devices in series to pull a line that runs to 16 local wordline nors, about 45 fF; the nor inputs stay small for the same reason.} 0 2650 0 0 0.2 0.2 {}
T {dsel_b is a column select at half width with its decode input tied true. Its line carries a little over half a real line's load: the dummy's own local wordline driver, the gates of nine deselected nor inputs, half the mux select inverter and 6 fF of wire. A deselected driver presents only its nor input gates to a real line, so the nine are gates alone. At exactly half the load the dummy fell with the far real local wordline at ff_hot, so the extra two gates and 1 fF make it fall about 20 ps later there.} 0 2690 0 0 0.2 0.2 {}
T {pre0_b to pre3_b follow pre_b for the addressed position only: the other three positions keep their bitlines precharged through the access, so no bitline floats while leakage through its cells could droop it. The address changes only while pre_b is low, so the selects cannot glitch off.} 0 2730 0 0 0.2 0.2 {}
