v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=cs_b}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=we_b}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=dwl}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=pre_b_far}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=pd0}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=pd1}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=pd2}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=pd3}
C {opin.sym} -400 -180 0 0 {name=p12 lab=pre_b}
C {opin.sym} -400 -160 0 0 {name=p13 lab=lat_en}
C {opin.sym} -400 -140 0 0 {name=p14 lab=lat_enb}
C {opin.sym} -400 -120 0 0 {name=p15 lab=wlen}
C {opin.sym} -400 -100 0 0 {name=p16 lab=se}
C {opin.sym} -400 -80 0 0 {name=p17 lab=wdrv}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=clk_b}
T {twice n for a balanced edge} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 720 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=clk_b}
C {lab_pin.sym} 720 30 0 1 {name=l8 lab=vss}
T {small clock pin load} 830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M3 L=0.15 W=2.52 nf=1 mult=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l9 lab=clk_b}
C {lab_pin.sym} 1420 0 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1420 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l12 lab=clk_buf}
T {twice n for a balanced edge} 1530 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l13 lab=clk_b}
C {lab_pin.sym} 2120 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 2120 -30 0 1 {name=l15 lab=clk_buf}
C {lab_pin.sym} 2120 30 0 1 {name=l16 lab=vss}
T {fanout of two to the nor and nand4} 2230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l17 lab=clk_buf}
C {lab_pin.sym} 20 160 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l20 lab=clk_low}
T {twice n for a balanced edge} 130 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 160 0 0 {name=l21 lab=clk_buf}
C {lab_pin.sym} 720 160 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 720 130 0 1 {name=l23 lab=clk_low}
C {lab_pin.sym} 720 190 0 1 {name=l24 lab=vss}
T {min width, resets the done latch} 830 150 0 0 0.2 0.2 {}
T {pre_b falls only after dwl. the wide dwl pull-down keeps pre_n low until dwl is well below half supply.} 0 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l25 lab=clk_buf}
C {lab_pin.sym} 20 320 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l28 lab=pre_mid}
T {series pair, pre_b fall is not timed} 130 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 320 0 0 {name=l29 lab=dwl}
C {lab_pin.sym} 720 320 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 720 290 0 1 {name=l31 lab=pre_mid}
C {lab_pin.sym} 720 350 0 1 {name=l32 lab=pre_n}
T {series pair, pre_b fall is not timed} 830 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 320 0 0 {name=l33 lab=clk_buf}
C {lab_pin.sym} 1420 320 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1420 290 0 1 {name=l35 lab=pre_n}
C {lab_pin.sym} 1420 350 0 1 {name=l36 lab=vss}
T {drives the pre_b driver gate at fanout 4} 1530 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 320 0 0 {name=l37 lab=dwl}
C {lab_pin.sym} 2120 320 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2120 290 0 1 {name=l39 lab=pre_n}
C {lab_pin.sym} 2120 350 0 1 {name=l40 lab=vss}
T {wide, so dwl must fall low before pre_b falls} 2230 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M11 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l41 lab=pre_n}
C {lab_pin.sym} 20 480 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l44 lab=pre_b}
T {inv_8 class, 60 precharge gates and 100 um of wire} 130 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 480 0 0 {name=l45 lab=pre_n}
C {lab_pin.sym} 720 480 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 720 450 0 1 {name=l47 lab=pre_b}
C {lab_pin.sym} 720 510 0 1 {name=l48 lab=vss}
T {half the pull-up, fall waits on dwl anyway} 830 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 640 0 0 {name=l49 lab=pre_b}
C {lab_pin.sym} 20 640 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 20 610 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 670 0 1 {name=l52 lab=lat_en}
T {twice n for a balanced edge} 130 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 640 0 0 {name=l53 lab=pre_b}
C {lab_pin.sym} 720 640 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 720 610 0 1 {name=l55 lab=lat_en}
C {lab_pin.sym} 720 670 0 1 {name=l56 lab=vss}
T {13 latch gates and their wire} 830 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l57 lab=pre_b}
C {lab_pin.sym} 20 800 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 20 770 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l60 lab=lat_mid}
T {twice n for a balanced edge} 130 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 800 0 0 {name=l61 lab=pre_b}
C {lab_pin.sym} 720 800 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 720 770 0 1 {name=l63 lab=lat_mid}
C {lab_pin.sym} 720 830 0 1 {name=l64 lab=vss}
T {min width, light pre_b load} 830 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 800 0 0 {name=l65 lab=lat_mid}
C {lab_pin.sym} 1420 800 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1420 770 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1420 830 0 1 {name=l68 lab=lat_enb}
T {twice n for a balanced edge} 1530 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 800 0 0 {name=l69 lab=lat_mid}
C {lab_pin.sym} 2120 800 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2120 770 0 1 {name=l71 lab=lat_enb}
C {lab_pin.sym} 2120 830 0 1 {name=l72 lab=vss}
T {13 latch gates and their wire} 2230 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 960 0 0 {name=l73 lab=cs_b}
C {lab_pin.sym} 20 960 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 990 0 1 {name=l76 lab=cs}
T {twice n for a balanced edge} 130 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 960 0 0 {name=l77 lab=cs_b}
C {lab_pin.sym} 720 960 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 720 930 0 1 {name=l79 lab=cs}
C {lab_pin.sym} 720 990 0 1 {name=l80 lab=vss}
T {min width, static in the access} 830 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 960 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 960 0 0 {name=l81 lab=we_b}
C {lab_pin.sym} 1420 960 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1420 930 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1420 990 0 1 {name=l84 lab=we}
T {twice n for a balanced edge} 1530 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 960 0 0 {name=l85 lab=we_b}
C {lab_pin.sym} 2120 960 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2120 930 0 1 {name=l87 lab=we}
C {lab_pin.sym} 2120 990 0 1 {name=l88 lab=vss}
T {min width, static in the access} 2230 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=M23 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1120 0 0 {name=l89 lab=pd0}
C {lab_pin.sym} 20 1120 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 20 1090 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1150 0 1 {name=l92 lab=fb_p1}
T {four in series into one nor input} 130 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1120 0 0 {name=M24 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1120 0 0 {name=l93 lab=pd1}
C {lab_pin.sym} 720 1120 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 720 1090 0 1 {name=l95 lab=fb_p1}
C {lab_pin.sym} 720 1150 0 1 {name=l96 lab=fb_p2}
T {four in series into one nor input} 830 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1120 0 0 {name=M25 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1120 0 0 {name=l97 lab=pd2}
C {lab_pin.sym} 1420 1120 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1420 1090 0 1 {name=l99 lab=fb_p2}
C {lab_pin.sym} 1420 1150 0 1 {name=l100 lab=fb_p3}
T {four in series into one nor input} 1530 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1120 0 0 {name=M26 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 1120 0 0 {name=l101 lab=pd3}
C {lab_pin.sym} 2120 1120 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 2120 1090 0 1 {name=l103 lab=fb_p3}
C {lab_pin.sym} 2120 1150 0 1 {name=l104 lab=fb}
T {four in series into one nor input} 2230 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1280 0 0 {name=l105 lab=pd0}
C {lab_pin.sym} 20 1280 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 20 1250 0 1 {name=l107 lab=fb}
C {lab_pin.sym} 20 1310 0 1 {name=l108 lab=vss}
T {min width, holds fb low between reads} 130 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1280 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1280 0 0 {name=l109 lab=pd1}
C {lab_pin.sym} 720 1280 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 720 1250 0 1 {name=l111 lab=fb}
C {lab_pin.sym} 720 1310 0 1 {name=l112 lab=vss}
T {min width, holds fb low between reads} 830 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1280 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1280 0 0 {name=l113 lab=pd2}
C {lab_pin.sym} 1420 1280 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1420 1250 0 1 {name=l115 lab=fb}
C {lab_pin.sym} 1420 1310 0 1 {name=l116 lab=vss}
T {min width, holds fb low between reads} 1530 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1280 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 1280 0 0 {name=l117 lab=pd3}
C {lab_pin.sym} 2120 1280 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2120 1250 0 1 {name=l119 lab=fb}
C {lab_pin.sym} 2120 1310 0 1 {name=l120 lab=vss}
T {min width, holds fb low between reads} 2230 1270 0 0 0.2 0.2 {}
T {the done latch clears from clk_low, one stage after clk_buf falls. clearing it from clk_b would let not_done rise while clk_buf is still high and pulse wlen at the clk fall.} 0 1350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1440 0 0 {name=l121 lab=clk_low}
C {lab_pin.sym} 20 1440 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 20 1410 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1470 0 1 {name=l124 lab=done_p}
T {series pair of the done latch} 130 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1440 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1440 0 0 {name=l125 lab=not_done}
C {lab_pin.sym} 720 1440 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 720 1410 0 1 {name=l127 lab=done_p}
C {lab_pin.sym} 720 1470 0 1 {name=l128 lab=done}
T {series pair of the done latch} 830 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1440 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1440 0 0 {name=l129 lab=clk_low}
C {lab_pin.sym} 1420 1440 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1420 1410 0 1 {name=l131 lab=done}
C {lab_pin.sym} 1420 1470 0 1 {name=l132 lab=vss}
T {min width, clears while clk is low} 1530 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1440 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 1440 0 0 {name=l133 lab=not_done}
C {lab_pin.sym} 2120 1440 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 2120 1410 0 1 {name=l135 lab=done}
C {lab_pin.sym} 2120 1470 0 1 {name=l136 lab=vss}
T {min width latch device} 2230 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l137 lab=fb}
C {lab_pin.sym} 20 1600 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 20 1570 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 20 1630 0 1 {name=l140 lab=set_p}
T {series pair of the done latch} 130 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1600 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1600 0 0 {name=l141 lab=done}
C {lab_pin.sym} 720 1600 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 720 1570 0 1 {name=l143 lab=set_p}
C {lab_pin.sym} 720 1630 0 1 {name=l144 lab=not_done}
T {series pair of the done latch} 830 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1600 0 0 {name=l145 lab=fb}
C {lab_pin.sym} 1420 1600 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1420 1570 0 1 {name=l147 lab=not_done}
C {lab_pin.sym} 1420 1630 0 1 {name=l148 lab=vss}
T {min width, sets on the fb pulse} 1530 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1600 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 1600 0 0 {name=l149 lab=done}
C {lab_pin.sym} 2120 1600 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 2120 1570 0 1 {name=l151 lab=not_done}
C {lab_pin.sym} 2120 1630 0 1 {name=l152 lab=vss}
T {min width latch device} 2230 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M39 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1760 0 0 {name=l153 lab=pre_b_far}
C {lab_pin.sym} 20 1760 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 20 1730 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 20 1790 0 1 {name=l156 lab=wlen_b}
T {small, keeps the pre_b tap light} 130 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1760 0 0 {name=M40 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1760 0 0 {name=l157 lab=clk_buf}
C {lab_pin.sym} 720 1760 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 720 1730 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 720 1790 0 1 {name=l160 lab=wlen_b}
T {ends writes at the clk fall} 830 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1760 0 0 {name=M41 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1760 0 0 {name=l161 lab=cs}
C {lab_pin.sym} 1420 1760 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 1420 1730 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1420 1790 0 1 {name=l164 lab=wlen_b}
T {static in the access} 1530 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1760 0 0 {name=M42 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 1760 0 0 {name=l165 lab=not_done}
C {lab_pin.sym} 2120 1760 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 2120 1730 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 2120 1790 0 1 {name=l168 lab=wlen_b}
T {ends reads on the done set} 2230 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=M43 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1920 0 0 {name=l169 lab=pre_b_far}
C {lab_pin.sym} 20 1920 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 20 1890 0 1 {name=l171 lab=wlen_b}
C {lab_pin.sym} 20 1950 0 1 {name=l172 lab=wlen_s1}
T {pre_b_far next to the output, it arrives last} 130 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1920 0 0 {name=M44 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1920 0 0 {name=l173 lab=clk_buf}
C {lab_pin.sym} 720 1920 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 720 1890 0 1 {name=l175 lab=wlen_s1}
C {lab_pin.sym} 720 1950 0 1 {name=l176 lab=wlen_s2}
T {four in series, tripled} 830 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1920 0 0 {name=M45 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1920 0 0 {name=l177 lab=cs}
C {lab_pin.sym} 1420 1920 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1420 1890 0 1 {name=l179 lab=wlen_s2}
C {lab_pin.sym} 1420 1950 0 1 {name=l180 lab=wlen_s3}
T {four in series, tripled} 1530 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1920 0 0 {name=M46 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 1920 0 0 {name=l181 lab=not_done}
C {lab_pin.sym} 2120 1920 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 2120 1890 0 1 {name=l183 lab=wlen_s3}
C {lab_pin.sym} 2120 1950 0 1 {name=l184 lab=vss}
T {four in series, tripled} 2230 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=M47 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2080 0 0 {name=l185 lab=wlen_b}
C {lab_pin.sym} 20 2080 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 20 2050 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 20 2110 0 1 {name=l188 lab=wlen}
T {17 row nands, 4 column nand3 and 80 um of wire} 130 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2080 0 0 {name=M48 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2080 0 0 {name=l189 lab=wlen_b}
C {lab_pin.sym} 720 2080 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 720 2050 0 1 {name=l191 lab=wlen}
C {lab_pin.sym} 720 2110 0 1 {name=l192 lab=vss}
T {half the pull-up, wlen fall is not critical} 830 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=M49 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2240 0 0 {name=l193 lab=wlen}
C {lab_pin.sym} 20 2240 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 20 2210 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 20 2270 0 1 {name=l196 lab=se_b}
T {small wlen load} 130 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2240 0 0 {name=M50 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2240 0 0 {name=l197 lab=we_b}
C {lab_pin.sym} 720 2240 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 720 2210 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 720 2270 0 1 {name=l200 lab=se_b}
T {static in the access} 830 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2240 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2240 0 0 {name=l201 lab=wlen}
C {lab_pin.sym} 1420 2240 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1420 2210 0 1 {name=l203 lab=se_b}
C {lab_pin.sym} 1420 2270 0 1 {name=l204 lab=se_s}
T {wlen next to the output, it arrives last} 1530 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2240 0 0 {name=M52 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 2240 0 0 {name=l205 lab=we_b}
C {lab_pin.sym} 2120 2240 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 2120 2210 0 1 {name=l207 lab=se_s}
C {lab_pin.sym} 2120 2270 0 1 {name=l208 lab=vss}
T {two in series, doubled} 2230 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M53 L=0.15 W=2.52 nf=1 mult=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l209 lab=se_b}
C {lab_pin.sym} 20 2400 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 20 2370 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 20 2430 0 1 {name=l212 lab=se}
T {four slices and 100 um of wire} 130 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2400 0 0 {name=M54 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2400 0 0 {name=l213 lab=se_b}
C {lab_pin.sym} 720 2400 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 720 2370 0 1 {name=l215 lab=se}
C {lab_pin.sym} 720 2430 0 1 {name=l216 lab=vss}
T {half the pull-up, se fall is not critical} 830 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=M55 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2560 0 0 {name=l217 lab=wlen}
C {lab_pin.sym} 20 2560 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 20 2530 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 20 2590 0 1 {name=l220 lab=wdrv_b}
T {small wlen load} 130 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2560 0 0 {name=M56 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2560 0 0 {name=l221 lab=we}
C {lab_pin.sym} 720 2560 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 720 2530 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 720 2590 0 1 {name=l224 lab=wdrv_b}
T {static in the access} 830 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2560 0 0 {name=M57 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2560 0 0 {name=l225 lab=wlen}
C {lab_pin.sym} 1420 2560 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 1420 2530 0 1 {name=l227 lab=wdrv_b}
C {lab_pin.sym} 1420 2590 0 1 {name=l228 lab=wdrv_s}
T {wlen next to the output, it arrives last} 1530 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2560 0 0 {name=M58 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 2560 0 0 {name=l229 lab=we}
C {lab_pin.sym} 2120 2560 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 2120 2530 0 1 {name=l231 lab=wdrv_s}
C {lab_pin.sym} 2120 2590 0 1 {name=l232 lab=vss}
T {two in series, doubled} 2230 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2720 0 0 {name=M59 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2720 0 0 {name=l233 lab=wdrv_b}
C {lab_pin.sym} 20 2720 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 20 2690 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 20 2750 0 1 {name=l236 lab=wdrv}
T {four write drivers and 100 um of wire} 130 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2720 0 0 {name=M60 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 2720 0 0 {name=l237 lab=wdrv_b}
C {lab_pin.sym} 720 2720 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 720 2690 0 1 {name=l239 lab=wdrv}
C {lab_pin.sym} 720 2750 0 1 {name=l240 lab=vss}
T {half the pull-up, release is not critical} 830 2710 0 0 0.2 0.2 {}
