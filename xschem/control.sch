v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tcl/schematic.tcl from xschem/devices/control.txt, edit the table} -400 -480 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vdd_clock}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vdd_enable}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vdd_pre}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vdd_wlen}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vdd_se}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vdd_wdrv}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=clk}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=cs_b}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=we_b}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=dwl}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=pre_b_far}
C {ipin.sym} -400 -140 0 0 {name=p14 lab=pd0}
C {ipin.sym} -400 -120 0 0 {name=p15 lab=pd1}
C {ipin.sym} -400 -100 0 0 {name=p16 lab=pd2}
C {ipin.sym} -400 -80 0 0 {name=p17 lab=pd3}
C {opin.sym} -400 -60 0 0 {name=p18 lab=pre_b}
C {opin.sym} -400 -40 0 0 {name=p19 lab=lat_en}
C {opin.sym} -400 -20 0 0 {name=p20 lab=lat_enb}
C {opin.sym} -400 0 0 0 {name=p21 lab=wlen}
C {opin.sym} -400 20 0 0 {name=p22 lab=se}
C {opin.sym} -400 40 0 0 {name=p23 lab=wdrv}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd_clock}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=clk_b}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd_clock}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=clk}
T {twice n for a balanced edge} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=clk_b}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=clk}
T {min width, small clock pin load} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd_clock}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=clk_buf}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vdd_clock}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=clk_b}
T {twice n for a balanced edge} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=clk_buf}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=clk_b}
T {fanout of four to the pre_n, clk_low and wlen gates} 940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd_clock}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=clk_low}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vdd_clock}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=clk_buf}
T {twice n for a balanced edge} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=clk_low}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=clk_buf}
T {min width, resets the done latch} 1540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M7 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=vdd_pre}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=pre_mid}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=vdd_pre}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=clk_buf}
T {series pair, pre_b fall is not timed} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M8 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=pre_mid}
C {lab_pin.sym} 320 230 0 1 {name=l30 lab=pre_n}
C {lab_pin.sym} 320 200 0 1 {name=l31 lab=vdd_pre}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=dwl}
T {series pair, pre_b fall is not timed} 340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=pre_n}
C {lab_pin.sym} 620 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l36 lab=clk_buf}
T {min width, drives the pre_b driver gate at fanout 4} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=pre_n}
C {lab_pin.sym} 920 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l40 lab=dwl}
T {wide against the series pair, so dwl must fall low before pre_b falls} 940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M11 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l41 lab=vdd_pre}
C {lab_pin.sym} 1220 230 0 1 {name=l42 lab=pre_b}
C {lab_pin.sym} 1220 200 0 1 {name=l43 lab=vdd_pre}
C {lab_pin.sym} 1180 200 0 0 {name=l44 lab=pre_n}
T {four precharge selects, four write drivers and 100 um of wire} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M12 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l45 lab=pre_b}
C {lab_pin.sym} 1520 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l48 lab=pre_n}
T {half the pull-up, fall waits on dwl anyway} 1540 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M13 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=vdd_enable}
C {lab_pin.sym} 20 430 0 1 {name=l50 lab=lat_p}
C {lab_pin.sym} 20 400 0 1 {name=l51 lab=vdd_enable}
C {lab_pin.sym} -20 400 0 0 {name=l52 lab=pre_b}
T {series pair, the opening edge is not timed} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M14 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l53 lab=lat_p}
C {lab_pin.sym} 320 430 0 1 {name=l54 lab=lat_en}
C {lab_pin.sym} 320 400 0 1 {name=l55 lab=vdd_enable}
C {lab_pin.sym} 280 400 0 0 {name=l56 lab=clk}
T {series pair, the opening edge is not timed} 340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=lat_en}
C {lab_pin.sym} 620 430 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l60 lab=clk}
T {closes 13 latches one stage after the clk pin} 640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l61 lab=lat_en}
C {lab_pin.sym} 920 430 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l64 lab=pre_b}
T {min width, pre_b rises after clk} 940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l65 lab=vdd_enable}
C {lab_pin.sym} 1220 430 0 1 {name=l66 lab=lat_enb}
C {lab_pin.sym} 1220 400 0 1 {name=l67 lab=vdd_enable}
C {lab_pin.sym} 1180 400 0 0 {name=l68 lab=lat_en}
T {closes the pfet side of 13 latches} 1240 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l69 lab=lat_enb}
C {lab_pin.sym} 1520 430 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1480 400 0 0 {name=l72 lab=lat_en}
T {min width, the opening edge is not timed} 1540 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l74 lab=cs}
C {lab_pin.sym} 20 600 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l76 lab=cs_b}
T {twice n for a balanced edge} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l77 lab=cs}
C {lab_pin.sym} 320 630 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l80 lab=cs_b}
T {min width, static in the access} 340 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 620 630 0 1 {name=l82 lab=we}
C {lab_pin.sym} 620 600 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l84 lab=we_b}
T {twice n for a balanced edge} 640 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l85 lab=we}
C {lab_pin.sym} 920 630 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 880 600 0 0 {name=l88 lab=we_b}
T {min width, static in the access} 940 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 630 0 1 {name=l90 lab=fb_p1}
C {lab_pin.sym} 1220 600 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l92 lab=pd0}
T {four in series into two min gates, light load on each pd} 1240 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l93 lab=fb_p1}
C {lab_pin.sym} 1520 630 0 1 {name=l94 lab=fb_p2}
C {lab_pin.sym} 1520 600 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l96 lab=pd1}
T {four in series into two min gates, light load on each pd} 1540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=fb_p2}
C {lab_pin.sym} 20 830 0 1 {name=l98 lab=fb_p3}
C {lab_pin.sym} 20 800 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l100 lab=pd2}
T {four in series into two min gates, light load on each pd} 40 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l101 lab=fb_p3}
C {lab_pin.sym} 320 830 0 1 {name=l102 lab=fb}
C {lab_pin.sym} 320 800 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l104 lab=pd3}
T {four in series into two min gates, light load on each pd} 340 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l105 lab=fb}
C {lab_pin.sym} 620 830 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 580 800 0 0 {name=l108 lab=pd0}
T {min width, holds fb low between reads} 640 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l109 lab=fb}
C {lab_pin.sym} 920 830 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 880 800 0 0 {name=l112 lab=pd1}
T {min width, holds fb low between reads} 940 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l113 lab=fb}
C {lab_pin.sym} 1220 830 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l116 lab=pd2}
T {min width, holds fb low between reads} 1240 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l117 lab=fb}
C {lab_pin.sym} 1520 830 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1520 800 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1480 800 0 0 {name=l120 lab=pd3}
T {min width, holds fb low between reads} 1540 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l122 lab=done_p}
C {lab_pin.sym} 20 1000 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l124 lab=clk_low}
T {series pair of the done latch} 40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l125 lab=done_p}
C {lab_pin.sym} 320 1030 0 1 {name=l126 lab=done}
C {lab_pin.sym} 320 1000 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l128 lab=not_done}
T {series pair of the done latch} 340 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l129 lab=done}
C {lab_pin.sym} 620 1030 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 580 1000 0 0 {name=l132 lab=clk_low}
T {min width, clears while clk is low} 640 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l133 lab=done}
C {lab_pin.sym} 920 1030 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 880 1000 0 0 {name=l136 lab=not_done}
T {min width latch device} 940 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1220 1030 0 1 {name=l138 lab=set_p}
C {lab_pin.sym} 1220 1000 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l140 lab=fb}
T {series pair of the done latch} 1240 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l141 lab=set_p}
C {lab_pin.sym} 1520 1030 0 1 {name=l142 lab=not_done}
C {lab_pin.sym} 1520 1000 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l144 lab=done}
T {series pair of the done latch} 1540 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l145 lab=not_done}
C {lab_pin.sym} 20 1230 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l147 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l148 lab=fb}
T {min width, sets on the fb pulse} 40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l149 lab=not_done}
C {lab_pin.sym} 320 1230 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l152 lab=done}
T {min width latch device} 340 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l153 lab=vdd_wlen}
C {lab_pin.sym} 620 1230 0 1 {name=l154 lab=wlen_b}
C {lab_pin.sym} 620 1200 0 1 {name=l155 lab=vdd_wlen}
C {lab_pin.sym} 580 1200 0 0 {name=l156 lab=pre_b_far}
T {min width, keeps the pre_b tap light} 640 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l157 lab=vdd_wlen}
C {lab_pin.sym} 920 1230 0 1 {name=l158 lab=wlen_b}
C {lab_pin.sym} 920 1200 0 1 {name=l159 lab=vdd_wlen}
C {lab_pin.sym} 880 1200 0 0 {name=l160 lab=clk_buf}
T {min width, ends writes at the clk fall} 940 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l161 lab=vdd_wlen}
C {lab_pin.sym} 1220 1230 0 1 {name=l162 lab=wlen_b}
C {lab_pin.sym} 1220 1200 0 1 {name=l163 lab=vdd_wlen}
C {lab_pin.sym} 1180 1200 0 0 {name=l164 lab=cs}
T {min width, static in the access} 1240 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l165 lab=vdd_wlen}
C {lab_pin.sym} 1520 1230 0 1 {name=l166 lab=wlen_b}
C {lab_pin.sym} 1520 1200 0 1 {name=l167 lab=vdd_wlen}
C {lab_pin.sym} 1480 1200 0 0 {name=l168 lab=not_done}
T {min width, ends reads on the done set after the data lines have swung} 1540 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M43 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l169 lab=wlen_b}
C {lab_pin.sym} 20 1430 0 1 {name=l170 lab=wlen_s1}
C {lab_pin.sym} 20 1400 0 1 {name=l171 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l172 lab=pre_b_far}
T {pre_b_far next to the output, it arrives last} 40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=M44 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l173 lab=wlen_s1}
C {lab_pin.sym} 320 1430 0 1 {name=l174 lab=wlen_s2}
C {lab_pin.sym} 320 1400 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 280 1400 0 0 {name=l176 lab=clk_buf}
T {four in series, half again the width} 340 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=M45 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l177 lab=wlen_s2}
C {lab_pin.sym} 620 1430 0 1 {name=l178 lab=wlen_s3}
C {lab_pin.sym} 620 1400 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 580 1400 0 0 {name=l180 lab=cs}
T {four in series, half again the width} 640 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=M46 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l181 lab=wlen_s3}
C {lab_pin.sym} 920 1430 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 920 1400 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 880 1400 0 0 {name=l184 lab=not_done}
T {four in series, half again the width} 940 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=M47 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l185 lab=vdd_wlen}
C {lab_pin.sym} 1220 1430 0 1 {name=l186 lab=wlen}
C {lab_pin.sym} 1220 1400 0 1 {name=l187 lab=vdd_wlen}
C {lab_pin.sym} 1180 1400 0 0 {name=l188 lab=wlen_b}
T {five select nands, the se and wdrv nands and 50 um of wire} 1240 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=M48 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l189 lab=wlen}
C {lab_pin.sym} 1520 1430 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 1520 1400 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1480 1400 0 0 {name=l192 lab=wlen_b}
T {half the pull-up, wlen fall is not critical} 1540 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l193 lab=vdd_se}
C {lab_pin.sym} 20 1630 0 1 {name=l194 lab=se_b}
C {lab_pin.sym} 20 1600 0 1 {name=l195 lab=vdd_se}
C {lab_pin.sym} -20 1600 0 0 {name=l196 lab=wlen}
T {min width, light wlen load} 40 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l197 lab=vdd_se}
C {lab_pin.sym} 320 1630 0 1 {name=l198 lab=se_b}
C {lab_pin.sym} 320 1600 0 1 {name=l199 lab=vdd_se}
C {lab_pin.sym} 280 1600 0 0 {name=l200 lab=we_b}
T {min width, static in the access} 340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=M51 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l201 lab=se_b}
C {lab_pin.sym} 620 1630 0 1 {name=l202 lab=se_s}
C {lab_pin.sym} 620 1600 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 580 1600 0 0 {name=l204 lab=wlen}
T {wlen next to the output, it arrives last} 640 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=M52 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l205 lab=se_s}
C {lab_pin.sym} 920 1630 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 920 1600 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 880 1600 0 0 {name=l208 lab=we_b}
T {two in series, a fanout of four into the se driver} 940 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=M53 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l209 lab=vdd_se}
C {lab_pin.sym} 1220 1630 0 1 {name=l210 lab=se}
C {lab_pin.sym} 1220 1600 0 1 {name=l211 lab=vdd_se}
C {lab_pin.sym} 1180 1600 0 0 {name=l212 lab=se_b}
T {four slices of small switches and 11 fF of wire each, and 100 um of wire} 1240 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=M54 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l213 lab=se}
C {lab_pin.sym} 1520 1630 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1520 1600 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1480 1600 0 0 {name=l216 lab=se_b}
T {half the pull-up, se fall is not critical} 1540 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l217 lab=vdd_wdrv}
C {lab_pin.sym} 20 1830 0 1 {name=l218 lab=wdrv_b}
C {lab_pin.sym} 20 1800 0 1 {name=l219 lab=vdd_wdrv}
C {lab_pin.sym} -20 1800 0 0 {name=l220 lab=wlen}
T {min width, light wlen load} 40 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=M56 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l221 lab=vdd_wdrv}
C {lab_pin.sym} 320 1830 0 1 {name=l222 lab=wdrv_b}
C {lab_pin.sym} 320 1800 0 1 {name=l223 lab=vdd_wdrv}
C {lab_pin.sym} 280 1800 0 0 {name=l224 lab=we}
T {static in the access} 340 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=M57 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l225 lab=wdrv_b}
C {lab_pin.sym} 620 1830 0 1 {name=l226 lab=wdrv_s}
C {lab_pin.sym} 620 1800 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 580 1800 0 0 {name=l228 lab=wlen}
T {wlen next to the output, it arrives last} 640 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=M58 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l229 lab=wdrv_s}
C {lab_pin.sym} 920 1830 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 920 1800 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 880 1800 0 0 {name=l232 lab=we}
T {two in series} 940 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=M59 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l233 lab=vdd_wdrv}
C {lab_pin.sym} 1220 1830 0 1 {name=l234 lab=wdrv}
C {lab_pin.sym} 1220 1800 0 1 {name=l235 lab=vdd_wdrv}
C {lab_pin.sym} 1180 1800 0 0 {name=l236 lab=wdrv_b}
T {four write drivers and 100 um of wire} 1240 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=M60 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l237 lab=wdrv}
C {lab_pin.sym} 1520 1830 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 1520 1800 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1480 1800 0 0 {name=l240 lab=wdrv_b}
T {half the pull-up, release is not critical} 1540 1750 0 0 0.2 0.2 {}
T {pre_b falls only after dwl. the wide dwl pull-down keeps pre_n low until dwl is well below half supply.} 0 2050 0 0 0.2 0.2 {}
T {the done latch clears from clk_low, one stage after clk_buf falls. clearing it from clk_b would let not_done rise while clk_buf is still high and pulse wlen at the clk fall.} 0 2090 0 0 0.2 0.2 {}
T {the latches close from the clk pin through one nor stage, not from pre_b, so their hold time is negative. they open only when pre_b has fallen, which waits on dwl.} 0 2130 0 0 0.2 0.2 {}
T {the clock buffer, the latch enable, pre_b, wlen, se and wdrv drivers have supply pins of their own, tied at the top level, so that a testbench can book their energy.} 0 2170 0 0 0.2 0.2 {}
