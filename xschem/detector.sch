v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tcl/schematic.tcl from xschem/devices/detector.txt, edit the table} -400 -480 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=se}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=vhl_sel}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=up_out}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=up_outb}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=lo_out}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=lo_outb}
C {opin.sym} -400 -240 0 0 {name=p9 lab=up_en}
C {opin.sym} -400 -220 0 0 {name=p10 lab=lo_en}
C {opin.sym} -400 -200 0 0 {name=p11 lab=arm}
C {opin.sym} -400 -180 0 0 {name=p12 lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vhl_selb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=vhl_sel}
T {min select decode} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vhl_selb}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vhl_sel}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=up_enb}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=up_s}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=se}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=up_s}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=up_t}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=vhl_sel}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=up_t}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=pd}
T {pd closes the pair once it has fired} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=up_enb}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=up_enb}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=se}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 320 230 0 1 {name=l30 lab=up_enb}
C {lab_pin.sym} 320 200 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=vhl_sel}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=up_en}
C {lab_pin.sym} 620 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l36 lab=up_enb}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 920 230 0 1 {name=l38 lab=up_en}
C {lab_pin.sym} 920 200 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l40 lab=up_enb}
T {min, an off wide device leaks at ff_hot} 940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l41 lab=lo_enb}
C {lab_pin.sym} 1220 230 0 1 {name=l42 lab=lo_s}
C {lab_pin.sym} 1220 200 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l44 lab=se}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l45 lab=lo_s}
C {lab_pin.sym} 1520 230 0 1 {name=l46 lab=lo_t}
C {lab_pin.sym} 1520 200 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l48 lab=vhl_selb}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=lo_t}
C {lab_pin.sym} 20 430 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l52 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l54 lab=lo_enb}
C {lab_pin.sym} 320 400 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l56 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l58 lab=lo_enb}
C {lab_pin.sym} 620 400 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 580 400 0 0 {name=l60 lab=se}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 920 430 0 1 {name=l62 lab=lo_enb}
C {lab_pin.sym} 920 400 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l64 lab=vhl_selb}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l65 lab=lo_en}
C {lab_pin.sym} 1220 430 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l68 lab=lo_enb}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1520 430 0 1 {name=l70 lab=lo_en}
C {lab_pin.sym} 1520 400 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l72 lab=lo_enb}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=arm_b}
C {lab_pin.sym} 20 630 0 1 {name=l74 lab=arm_s}
C {lab_pin.sym} 20 600 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l76 lab=se}
T {data gates armed while se is high and pd has not fallen} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l77 lab=arm_s}
C {lab_pin.sym} 320 630 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l80 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 620 630 0 1 {name=l82 lab=arm_b}
C {lab_pin.sym} 620 600 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l84 lab=se}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 920 630 0 1 {name=l86 lab=arm_b}
C {lab_pin.sym} 920 600 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l88 lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l89 lab=arm}
C {lab_pin.sym} 1220 630 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l92 lab=arm_b}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1520 630 0 1 {name=l94 lab=arm}
C {lab_pin.sym} 1520 600 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l96 lab=arm_b}
T {drives the two data-gate precharge devices and wire} 1540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l98 lab=fire}
C {lab_pin.sym} 20 800 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l100 lab=up_out}
T {nand pull-up} 40 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 320 830 0 1 {name=l102 lab=fire}
C {lab_pin.sym} 320 800 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l104 lab=up_outb}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 620 830 0 1 {name=l106 lab=fire}
C {lab_pin.sym} 620 800 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l108 lab=lo_out}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 920 830 0 1 {name=l110 lab=fire}
C {lab_pin.sym} 920 800 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l112 lab=lo_outb}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l113 lab=fire}
C {lab_pin.sym} 1220 830 0 1 {name=l114 lab=n1}
C {lab_pin.sym} 1220 800 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l116 lab=up_out}
T {min stack, falling edge is the reset} 1240 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l117 lab=n1}
C {lab_pin.sym} 1520 830 0 1 {name=l118 lab=n2}
C {lab_pin.sym} 1520 800 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1480 800 0 0 {name=l120 lab=up_outb}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=n2}
C {lab_pin.sym} 20 1030 0 1 {name=l122 lab=n3}
C {lab_pin.sym} 20 1000 0 1 {name=l123 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l124 lab=lo_out}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l125 lab=n3}
C {lab_pin.sym} 320 1030 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 280 1000 0 0 {name=l128 lab=lo_outb}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 620 1030 0 1 {name=l130 lab=pd}
C {lab_pin.sym} 620 1000 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l132 lab=se}
T {precharge, the keeper is released with the evaluation foot} 640 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M32 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l133 lab=pd}
C {lab_pin.sym} 920 1030 0 1 {name=l134 lab=eval}
C {lab_pin.sym} 920 1000 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 880 1000 0 0 {name=l136 lab=fire}
T {pulls pd and its 19 fF of drawn wire low before se falls} 940 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M33 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l137 lab=eval}
C {lab_pin.sym} 1220 1030 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l140 lab=se}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l141 lab=pd_b}
C {lab_pin.sym} 1520 1030 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1480 1000 0 0 {name=l144 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l146 lab=pd_b}
C {lab_pin.sym} 20 1200 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l148 lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M36 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l149 lab=pd}
C {lab_pin.sym} 320 1230 0 1 {name=l150 lab=eval}
C {lab_pin.sym} 320 1200 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l152 lab=pd_b}
T {keeper on the evaluation foot, so se falling releases it and pd rises with no fight} 340 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M37 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 620 1230 0 1 {name=l154 lab=pd}
C {lab_pin.sym} 620 1200 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l156 lab=pd_b}
T {weak keeper high, loses to evaluation} 640 1150 0 0 0.2 0.2 {}
