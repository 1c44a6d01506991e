v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=wl}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=wl}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=vdd}
T {access device size, both sides on precharged bitlines} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=wl}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=wl}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=wl}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=wl}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=wl}
C {lab_pin.sym} 1020 0 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=wl}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=wl}
C {lab_pin.sym} 1420 0 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1420 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l33 lab=wl}
C {lab_pin.sym} 20 160 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 160 0 0 {name=l37 lab=wl}
C {lab_pin.sym} 220 160 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 220 130 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 220 190 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 160 0 0 {name=l41 lab=wl}
C {lab_pin.sym} 420 160 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 420 130 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 420 190 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 160 0 0 {name=l45 lab=wl}
C {lab_pin.sym} 620 160 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 620 130 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 620 190 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 160 0 0 {name=l49 lab=wl}
C {lab_pin.sym} 820 160 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 820 130 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 820 190 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 160 0 0 {name=l53 lab=wl}
C {lab_pin.sym} 1020 160 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1020 130 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 190 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 160 0 0 {name=l57 lab=wl}
C {lab_pin.sym} 1220 160 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1220 130 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 190 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 160 0 0 {name=l61 lab=wl}
C {lab_pin.sym} 1420 160 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1420 130 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1420 190 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l65 lab=wl}
C {lab_pin.sym} 20 320 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 20 290 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 320 0 0 {name=l69 lab=wl}
C {lab_pin.sym} 220 320 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 220 290 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 220 350 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 320 0 0 {name=l73 lab=wl}
C {lab_pin.sym} 420 320 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 420 290 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 420 350 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 320 0 0 {name=l77 lab=wl}
C {lab_pin.sym} 620 320 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 620 290 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 620 350 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 320 0 0 {name=l81 lab=wl}
C {lab_pin.sym} 820 320 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 820 290 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 820 350 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 320 0 0 {name=l85 lab=wl}
C {lab_pin.sym} 1020 320 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1020 290 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1020 350 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 320 0 0 {name=l89 lab=wl}
C {lab_pin.sym} 1220 320 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1220 290 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1220 350 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 320 0 0 {name=l93 lab=wl}
C {lab_pin.sym} 1420 320 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1420 290 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1420 350 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l97 lab=wl}
C {lab_pin.sym} 20 480 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 480 0 0 {name=l101 lab=wl}
C {lab_pin.sym} 220 480 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 220 450 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 220 510 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 480 0 0 {name=l105 lab=wl}
C {lab_pin.sym} 420 480 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 420 450 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 420 510 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 480 0 0 {name=l109 lab=wl}
C {lab_pin.sym} 620 480 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 620 450 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 620 510 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 480 0 0 {name=l113 lab=wl}
C {lab_pin.sym} 820 480 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 820 450 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 820 510 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 480 0 0 {name=l117 lab=wl}
C {lab_pin.sym} 1020 480 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1020 450 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1020 510 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 480 0 0 {name=l121 lab=wl}
C {lab_pin.sym} 1220 480 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1220 450 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1220 510 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 480 0 0 {name=l125 lab=wl}
C {lab_pin.sym} 1420 480 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1420 450 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1420 510 0 1 {name=l128 lab=vdd}
C {capa.sym} 0 640 0 0 {name=C1 m=1 value=5f}
C {lab_pin.sym} 0 610 0 0 {name=l129 lab=wl}
C {lab_pin.sym} 0 670 0 0 {name=l130 lab=vss}
T {24 um of wordline across 16 columns} 30 630 0 0 0.2 0.2 {}
