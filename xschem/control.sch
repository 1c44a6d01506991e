v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 0 0 0 {name=p2 lab=vss}
C {iopin.sym} -360 60 0 0 {name=p3 lab=vdd_clock}
C {iopin.sym} -360 120 0 0 {name=p4 lab=vdd_enable}
C {iopin.sym} -360 180 0 0 {name=p5 lab=vdd_pre}
C {iopin.sym} -360 240 0 0 {name=p6 lab=vdd_wlen}
C {iopin.sym} -360 300 0 0 {name=p7 lab=vdd_se}
C {iopin.sym} -360 360 0 0 {name=p8 lab=vdd_wdrv}
C {ipin.sym} -360 420 0 0 {name=p9 lab=clk}
C {ipin.sym} -360 480 0 0 {name=p10 lab=cs_b}
C {ipin.sym} -360 540 0 0 {name=p11 lab=we_b}
C {ipin.sym} -360 600 0 0 {name=p12 lab=dwl}
C {ipin.sym} -360 660 0 0 {name=p13 lab=pre_b_far}
C {ipin.sym} -360 720 0 0 {name=p14 lab=pd0}
C {ipin.sym} -360 780 0 0 {name=p15 lab=pd1}
C {ipin.sym} -360 840 0 0 {name=p16 lab=pd2}
C {ipin.sym} -360 900 0 0 {name=p17 lab=pd3}
C {opin.sym} 6000 2820 0 0 {name=p18 lab=pre_b}
C {opin.sym} 6000 2880 0 0 {name=p19 lab=lat_en}
C {opin.sym} 6000 340 0 0 {name=p20 lab=lat_enb}
C {opin.sym} 6000 2940 0 0 {name=p21 lab=wlen}
C {opin.sym} 6000 3000 0 0 {name=p22 lab=se}
C {opin.sym} 6000 2080 0 0 {name=p23 lab=wdrv}
C {sky130_fd_pr/pfet_01v8.sym} 220 270 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 410 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 270 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 410 0 0 {name=M4 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 270 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 410 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2140 130 0 0 {name=M7 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2140 270 0 0 {name=M8 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 410 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 410 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3200 270 0 0 {name=M11 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 410 0 0 {name=M12 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3840 130 0 0 {name=M13 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3840 270 0 0 {name=M14 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3840 410 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4260 410 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4900 270 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4900 410 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 1350 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 1490 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 1350 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 1490 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 930 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1070 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1210 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1350 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1490 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1490 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1490 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 1490 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1210 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1350 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1490 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3820 1490 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4460 1210 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4460 1350 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4460 1490 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4880 1490 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 2010 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 2010 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1060 2010 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2010 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 2150 0 0 {name=M43 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 2290 0 0 {name=M44 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 2430 0 0 {name=M45 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 2570 0 0 {name=M46 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 2010 0 0 {name=M47 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 2150 0 0 {name=M48 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2760 2010 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3180 2010 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 2150 0 0 {name=M51 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 2290 0 0 {name=M52 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3820 2010 0 0 {name=M53 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3820 2150 0 0 {name=M54 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4460 2010 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4880 2010 0 0 {name=M56 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4460 2150 0 0 {name=M57 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4460 2290 0 0 {name=M58 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5520 2010 0 0 {name=M59 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5520 2150 0 0 {name=M60 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 340 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 640 340 0 1 {name=l2 lab=clk_b}
C {lab_pin.sym} 1280 340 0 1 {name=l3 lab=clk_buf}
C {lab_pin.sym} 1920 340 0 1 {name=l4 lab=clk_low}
C {lab_pin.sym} 2160 200 0 1 {name=l5 lab=pre_mid}
C {lab_pin.sym} 2160 270 0 1 {name=l6 lab=vdd_pre}
C {lab_pin.sym} 2120 130 0 0 {name=l7 lab=clk_buf}
C {lab_pin.sym} 2120 410 0 0 {name=l8 lab=clk_buf}
C {lab_pin.sym} 2120 270 0 0 {name=l9 lab=dwl}
C {lab_pin.sym} 2540 410 0 0 {name=l10 lab=dwl}
C {lab_pin.sym} 2980 340 0 1 {name=l11 lab=pre_n}
C {lab_pin.sym} 3620 340 0 1 {name=l12 lab=pre_b}
C {lab_pin.sym} 3860 200 0 1 {name=l13 lab=lat_p}
C {lab_pin.sym} 3860 270 0 1 {name=l14 lab=vdd_enable}
C {lab_pin.sym} 3820 130 0 0 {name=l15 lab=pre_b}
C {lab_pin.sym} 4240 410 0 0 {name=l16 lab=pre_b}
C {lab_pin.sym} 3790 340 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 4680 340 0 1 {name=l18 lab=lat_en}
C {lab_pin.sym} 40 0 0 0 {name=l19 lab=vdd_clock}
C {lab_pin.sym} 1960 0 0 0 {name=l20 lab=vdd_pre}
C {lab_pin.sym} 3660 0 0 0 {name=l21 lab=vdd_enable}
C {lab_pin.sym} 40 540 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 170 1420 0 0 {name=l23 lab=cs_b}
C {lab_pin.sym} 640 1420 0 1 {name=l24 lab=cs}
C {lab_pin.sym} 810 1420 0 0 {name=l25 lab=we_b}
C {lab_pin.sym} 1280 1420 0 1 {name=l26 lab=we}
C {lab_pin.sym} 1520 1000 0 1 {name=l27 lab=fb_p1}
C {lab_pin.sym} 1520 1070 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1520 1140 0 1 {name=l29 lab=fb_p2}
C {lab_pin.sym} 1520 1210 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1520 1280 0 1 {name=l31 lab=fb_p3}
C {lab_pin.sym} 1520 1350 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1480 930 0 0 {name=l33 lab=pd0}
C {lab_pin.sym} 1480 1490 0 0 {name=l34 lab=pd0}
C {lab_pin.sym} 1480 1070 0 0 {name=l35 lab=pd1}
C {lab_pin.sym} 1900 1490 0 0 {name=l36 lab=pd1}
C {lab_pin.sym} 1480 1210 0 0 {name=l37 lab=pd2}
C {lab_pin.sym} 2320 1490 0 0 {name=l38 lab=pd2}
C {lab_pin.sym} 1480 1350 0 0 {name=l39 lab=pd3}
C {lab_pin.sym} 2740 1490 0 0 {name=l40 lab=pd3}
C {lab_pin.sym} 3180 1420 0 1 {name=l41 lab=fb}
C {lab_pin.sym} 3420 1280 0 1 {name=l42 lab=done_p}
C {lab_pin.sym} 3420 1350 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 3380 1210 0 0 {name=l44 lab=clk_low}
C {lab_pin.sym} 3380 1490 0 0 {name=l45 lab=clk_low}
C {lab_pin.sym} 3380 1350 0 0 {name=l46 lab=not_done}
C {lab_pin.sym} 3800 1490 0 0 {name=l47 lab=not_done}
C {lab_pin.sym} 4240 1420 0 1 {name=l48 lab=done}
C {lab_pin.sym} 4480 1280 0 1 {name=l49 lab=set_p}
C {lab_pin.sym} 4480 1350 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 4440 1210 0 0 {name=l51 lab=fb}
C {lab_pin.sym} 4440 1490 0 0 {name=l52 lab=fb}
C {lab_pin.sym} 4440 1350 0 0 {name=l53 lab=done}
C {lab_pin.sym} 4860 1490 0 0 {name=l54 lab=done}
C {lab_pin.sym} 5300 1420 0 1 {name=l55 lab=not_done}
C {lab_pin.sym} 40 800 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 40 1620 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 240 2150 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 240 2220 0 1 {name=l59 lab=wlen_s1}
C {lab_pin.sym} 240 2290 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 240 2360 0 1 {name=l61 lab=wlen_s2}
C {lab_pin.sym} 240 2430 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 240 2500 0 1 {name=l63 lab=wlen_s3}
C {lab_pin.sym} 170 2080 0 0 {name=l64 lab=pre_b_far}
C {lab_pin.sym} 620 2010 0 0 {name=l65 lab=clk_buf}
C {lab_pin.sym} 200 2290 0 0 {name=l66 lab=clk_buf}
C {lab_pin.sym} 1040 2010 0 0 {name=l67 lab=cs}
C {lab_pin.sym} 200 2430 0 0 {name=l68 lab=cs}
C {lab_pin.sym} 1460 2010 0 0 {name=l69 lab=not_done}
C {lab_pin.sym} 200 2570 0 0 {name=l70 lab=not_done}
C {lab_pin.sym} 1900 2080 0 1 {name=l71 lab=wlen_b}
C {lab_pin.sym} 2540 2080 0 1 {name=l72 lab=wlen}
C {lab_pin.sym} 2780 2150 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2780 2220 0 1 {name=l74 lab=se_s}
C {lab_pin.sym} 3160 2010 0 0 {name=l75 lab=we_b}
C {lab_pin.sym} 2740 2290 0 0 {name=l76 lab=we_b}
C {lab_pin.sym} 3600 2080 0 1 {name=l77 lab=se_b}
C {lab_pin.sym} 4240 2080 0 1 {name=l78 lab=se}
C {lab_pin.sym} 4480 2150 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 4480 2220 0 1 {name=l80 lab=wdrv_s}
C {lab_pin.sym} 4410 2080 0 0 {name=l81 lab=wlen}
C {lab_pin.sym} 4860 2010 0 0 {name=l82 lab=we}
C {lab_pin.sym} 4440 2290 0 0 {name=l83 lab=we}
C {lab_pin.sym} 5300 2080 0 1 {name=l84 lab=wdrv_b}
C {lab_pin.sym} 40 1880 0 0 {name=l85 lab=vdd_wlen}
C {lab_pin.sym} 2580 1880 0 0 {name=l86 lab=vdd_se}
C {lab_pin.sym} 4280 1880 0 0 {name=l87 lab=vdd_wdrv}
C {lab_pin.sym} 40 2700 0 0 {name=l88 lab=vss}
C {lab_pin.sym} -280 -60 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} -280 0 0 1 {name=l90 lab=vss}
C {lab_pin.sym} -280 60 0 1 {name=l91 lab=vdd_clock}
C {lab_pin.sym} -280 120 0 1 {name=l92 lab=vdd_enable}
C {lab_pin.sym} -280 180 0 1 {name=l93 lab=vdd_pre}
C {lab_pin.sym} -280 240 0 1 {name=l94 lab=vdd_wlen}
C {lab_pin.sym} -280 300 0 1 {name=l95 lab=vdd_se}
C {lab_pin.sym} -280 360 0 1 {name=l96 lab=vdd_wdrv}
C {lab_pin.sym} -280 420 0 1 {name=l97 lab=clk}
C {lab_pin.sym} -280 480 0 1 {name=l98 lab=cs_b}
C {lab_pin.sym} -280 540 0 1 {name=l99 lab=we_b}
C {lab_pin.sym} -280 600 0 1 {name=l100 lab=dwl}
C {lab_pin.sym} -280 660 0 1 {name=l101 lab=pre_b_far}
C {lab_pin.sym} -280 720 0 1 {name=l102 lab=pd0}
C {lab_pin.sym} -280 780 0 1 {name=l103 lab=pd1}
C {lab_pin.sym} -280 840 0 1 {name=l104 lab=pd2}
C {lab_pin.sym} -280 900 0 1 {name=l105 lab=pd3}
C {lab_pin.sym} 5920 2820 0 0 {name=l106 lab=pre_b}
C {lab_pin.sym} 5920 2880 0 0 {name=l107 lab=lat_en}
C {lab_pin.sym} 5920 2940 0 0 {name=l108 lab=wlen}
C {lab_pin.sym} 5920 3000 0 0 {name=l109 lab=se}
N 240 200 240 240 {}
N 240 300 240 340 {}
N 240 270 240 240 {}
N 240 200 240 0 {}
N 240 340 240 380 {}
N 240 440 240 480 {}
N 240 410 240 440 {}
N 240 480 240 540 {}
N 200 270 170 270 {}
N 200 410 170 410 {}
N 170 270 170 340 {}
N 170 340 170 410 {}
N 240 340 640 340 {}
N 880 200 880 240 {}
N 880 300 880 340 {}
N 880 270 880 240 {}
N 880 200 880 0 {}
N 880 340 880 380 {}
N 880 440 880 480 {}
N 880 410 880 440 {}
N 880 480 880 540 {}
N 840 270 810 270 {}
N 840 410 810 410 {}
N 810 270 810 340 {}
N 810 340 810 410 {}
N 640 340 810 340 {}
N 880 340 1280 340 {}
N 1520 200 1520 240 {}
N 1520 300 1520 340 {}
N 1520 270 1520 240 {}
N 1520 200 1520 0 {}
N 1520 340 1520 380 {}
N 1520 440 1520 480 {}
N 1520 410 1520 440 {}
N 1520 480 1520 540 {}
N 1480 270 1450 270 {}
N 1480 410 1450 410 {}
N 1450 270 1450 340 {}
N 1450 340 1450 410 {}
N 1280 340 1450 340 {}
N 1520 340 1920 340 {}
N 2160 60 2160 100 {}
N 2160 160 2160 200 {}
N 2160 130 2160 100 {}
N 2160 200 2160 240 {}
N 2160 300 2160 340 {}
N 2160 60 2160 0 {}
N 2160 340 2160 380 {}
N 2160 440 2160 480 {}
N 2160 410 2160 440 {}
N 2580 340 2580 380 {}
N 2580 440 2580 480 {}
N 2580 410 2580 440 {}
N 2160 340 2580 340 {}
N 2160 480 2580 480 {}
N 2160 480 2160 540 {}
N 2160 340 2980 340 {}
N 3220 200 3220 240 {}
N 3220 300 3220 340 {}
N 3220 270 3220 240 {}
N 3220 200 3220 0 {}
N 3220 340 3220 380 {}
N 3220 440 3220 480 {}
N 3220 410 3220 440 {}
N 3220 480 3220 540 {}
N 3180 270 3150 270 {}
N 3180 410 3150 410 {}
N 3150 270 3150 340 {}
N 3150 340 3150 410 {}
N 2980 340 3150 340 {}
N 3220 340 3620 340 {}
N 3860 60 3860 100 {}
N 3860 160 3860 200 {}
N 3860 130 3860 100 {}
N 3860 200 3860 240 {}
N 3860 300 3860 340 {}
N 3860 60 3860 0 {}
N 3860 340 3860 380 {}
N 3860 440 3860 480 {}
N 3860 410 3860 440 {}
N 4280 340 4280 380 {}
N 4280 440 4280 480 {}
N 4280 410 4280 440 {}
N 3860 340 4280 340 {}
N 3860 480 4280 480 {}
N 3860 480 3860 540 {}
N 3820 270 3790 270 {}
N 3820 410 3790 410 {}
N 3790 270 3790 340 {}
N 3790 340 3790 410 {}
N 3860 340 4680 340 {}
N 4920 200 4920 240 {}
N 4920 300 4920 340 {}
N 4920 270 4920 240 {}
N 4920 200 4920 0 {}
N 4920 340 4920 380 {}
N 4920 440 4920 480 {}
N 4920 410 4920 440 {}
N 4920 480 4920 540 {}
N 4880 270 4850 270 {}
N 4880 410 4850 410 {}
N 4850 270 4850 340 {}
N 4850 340 4850 410 {}
N 4680 340 4850 340 {}
N 4920 340 6000 340 {}
N 40 0 1880 0 {}
N 1960 0 3580 0 {}
N 3660 0 5280 0 {}
N 40 540 5280 540 {}
N 240 1280 240 1320 {}
N 240 1380 240 1420 {}
N 240 1350 240 1320 {}
N 240 1280 240 800 {}
N 240 1420 240 1460 {}
N 240 1520 240 1560 {}
N 240 1490 240 1520 {}
N 240 1560 240 1620 {}
N 200 1350 170 1350 {}
N 200 1490 170 1490 {}
N 170 1350 170 1420 {}
N 170 1420 170 1490 {}
N 240 1420 640 1420 {}
N 880 1280 880 1320 {}
N 880 1380 880 1420 {}
N 880 1350 880 1320 {}
N 880 1280 880 800 {}
N 880 1420 880 1460 {}
N 880 1520 880 1560 {}
N 880 1490 880 1520 {}
N 880 1560 880 1620 {}
N 840 1350 810 1350 {}
N 840 1490 810 1490 {}
N 810 1350 810 1420 {}
N 810 1420 810 1490 {}
N 880 1420 1280 1420 {}
N 1520 860 1520 900 {}
N 1520 960 1520 1000 {}
N 1520 930 1520 900 {}
N 1520 1000 1520 1040 {}
N 1520 1100 1520 1140 {}
N 1520 1140 1520 1180 {}
N 1520 1240 1520 1280 {}
N 1520 1280 1520 1320 {}
N 1520 1380 1520 1420 {}
N 1520 860 1520 800 {}
N 1520 1420 1520 1460 {}
N 1520 1520 1520 1560 {}
N 1520 1490 1520 1520 {}
N 1940 1420 1940 1460 {}
N 1940 1520 1940 1560 {}
N 1940 1490 1940 1520 {}
N 2360 1420 2360 1460 {}
N 2360 1520 2360 1560 {}
N 2360 1490 2360 1520 {}
N 2780 1420 2780 1460 {}
N 2780 1520 2780 1560 {}
N 2780 1490 2780 1520 {}
N 1520 1420 1940 1420 {}
N 1520 1560 1940 1560 {}
N 1940 1420 2360 1420 {}
N 1940 1560 2360 1560 {}
N 2360 1420 2780 1420 {}
N 2360 1560 2780 1560 {}
N 1520 1560 1520 1620 {}
N 1520 1420 3180 1420 {}
N 3420 1140 3420 1180 {}
N 3420 1240 3420 1280 {}
N 3420 1210 3420 1180 {}
N 3420 1280 3420 1320 {}
N 3420 1380 3420 1420 {}
N 3420 1140 3420 800 {}
N 3420 1420 3420 1460 {}
N 3420 1520 3420 1560 {}
N 3420 1490 3420 1520 {}
N 3840 1420 3840 1460 {}
N 3840 1520 3840 1560 {}
N 3840 1490 3840 1520 {}
N 3420 1420 3840 1420 {}
N 3420 1560 3840 1560 {}
N 3420 1560 3420 1620 {}
N 3420 1420 4240 1420 {}
N 4480 1140 4480 1180 {}
N 4480 1240 4480 1280 {}
N 4480 1210 4480 1180 {}
N 4480 1280 4480 1320 {}
N 4480 1380 4480 1420 {}
N 4480 1140 4480 800 {}
N 4480 1420 4480 1460 {}
N 4480 1520 4480 1560 {}
N 4480 1490 4480 1520 {}
N 4900 1420 4900 1460 {}
N 4900 1520 4900 1560 {}
N 4900 1490 4900 1520 {}
N 4480 1420 4900 1420 {}
N 4480 1560 4900 1560 {}
N 4480 1560 4480 1620 {}
N 4480 1420 5300 1420 {}
N 40 800 5260 800 {}
N 40 1620 5260 1620 {}
N 240 1940 240 1980 {}
N 240 2040 240 2080 {}
N 240 2010 240 1980 {}
N 660 1940 660 1980 {}
N 660 2040 660 2080 {}
N 660 2010 660 1980 {}
N 1080 1940 1080 1980 {}
N 1080 2040 1080 2080 {}
N 1080 2010 1080 1980 {}
N 1500 1940 1500 1980 {}
N 1500 2040 1500 2080 {}
N 1500 2010 1500 1980 {}
N 240 1940 660 1940 {}
N 240 2080 660 2080 {}
N 660 1940 1080 1940 {}
N 660 2080 1080 2080 {}
N 1080 1940 1500 1940 {}
N 1080 2080 1500 2080 {}
N 240 1940 240 1880 {}
N 240 2080 240 2120 {}
N 240 2180 240 2220 {}
N 240 2220 240 2260 {}
N 240 2320 240 2360 {}
N 240 2360 240 2400 {}
N 240 2460 240 2500 {}
N 240 2500 240 2540 {}
N 240 2600 240 2640 {}
N 240 2570 240 2600 {}
N 240 2640 240 2700 {}
N 200 2010 170 2010 {}
N 200 2150 170 2150 {}
N 170 2010 170 2080 {}
N 170 2080 170 2150 {}
N 240 2080 1900 2080 {}
N 2140 1940 2140 1980 {}
N 2140 2040 2140 2080 {}
N 2140 2010 2140 1980 {}
N 2140 1940 2140 1880 {}
N 2140 2080 2140 2120 {}
N 2140 2180 2140 2220 {}
N 2140 2150 2140 2180 {}
N 2140 2220 2140 2700 {}
N 2100 2010 2070 2010 {}
N 2100 2150 2070 2150 {}
N 2070 2010 2070 2080 {}
N 2070 2080 2070 2150 {}
N 1900 2080 2070 2080 {}
N 2140 2080 2540 2080 {}
N 2780 1940 2780 1980 {}
N 2780 2040 2780 2080 {}
N 2780 2010 2780 1980 {}
N 3200 1940 3200 1980 {}
N 3200 2040 3200 2080 {}
N 3200 2010 3200 1980 {}
N 2780 1940 3200 1940 {}
N 2780 2080 3200 2080 {}
N 2780 1940 2780 1880 {}
N 2780 2080 2780 2120 {}
N 2780 2180 2780 2220 {}
N 2780 2220 2780 2260 {}
N 2780 2320 2780 2360 {}
N 2780 2290 2780 2320 {}
N 2780 2360 2780 2700 {}
N 2740 2010 2710 2010 {}
N 2740 2150 2710 2150 {}
N 2710 2010 2710 2080 {}
N 2710 2080 2710 2150 {}
N 2540 2080 2710 2080 {}
N 2780 2080 3600 2080 {}
N 3840 1940 3840 1980 {}
N 3840 2040 3840 2080 {}
N 3840 2010 3840 1980 {}
N 3840 1940 3840 1880 {}
N 3840 2080 3840 2120 {}
N 3840 2180 3840 2220 {}
N 3840 2150 3840 2180 {}
N 3840 2220 3840 2700 {}
N 3800 2010 3770 2010 {}
N 3800 2150 3770 2150 {}
N 3770 2010 3770 2080 {}
N 3770 2080 3770 2150 {}
N 3600 2080 3770 2080 {}
N 3840 2080 4240 2080 {}
N 4480 1940 4480 1980 {}
N 4480 2040 4480 2080 {}
N 4480 2010 4480 1980 {}
N 4900 1940 4900 1980 {}
N 4900 2040 4900 2080 {}
N 4900 2010 4900 1980 {}
N 4480 1940 4900 1940 {}
N 4480 2080 4900 2080 {}
N 4480 1940 4480 1880 {}
N 4480 2080 4480 2120 {}
N 4480 2180 4480 2220 {}
N 4480 2220 4480 2260 {}
N 4480 2320 4480 2360 {}
N 4480 2290 4480 2320 {}
N 4480 2360 4480 2700 {}
N 4440 2010 4410 2010 {}
N 4440 2150 4410 2150 {}
N 4410 2010 4410 2080 {}
N 4410 2080 4410 2150 {}
N 4480 2080 5300 2080 {}
N 5540 1940 5540 1980 {}
N 5540 2040 5540 2080 {}
N 5540 2010 5540 1980 {}
N 5540 1940 5540 1880 {}
N 5540 2080 5540 2120 {}
N 5540 2180 5540 2220 {}
N 5540 2150 5540 2180 {}
N 5540 2220 5540 2700 {}
N 5500 2010 5470 2010 {}
N 5500 2150 5470 2150 {}
N 5470 2010 5470 2080 {}
N 5470 2080 5470 2150 {}
N 5300 2080 5470 2080 {}
N 5540 2080 6000 2080 {}
N 40 1880 2500 1880 {}
N 2580 1880 4200 1880 {}
N 4280 1880 5900 1880 {}
N 40 2700 5900 2700 {}
N -360 -60 -280 -60 {}
N -360 0 -280 0 {}
N -360 60 -280 60 {}
N -360 120 -280 120 {}
N -360 180 -280 180 {}
N -360 240 -280 240 {}
N -360 300 -280 300 {}
N -360 360 -280 360 {}
N -360 420 -280 420 {}
N -360 480 -280 480 {}
N -360 540 -280 540 {}
N -360 600 -280 600 {}
N -360 660 -280 660 {}
N -360 720 -280 720 {}
N -360 780 -280 780 {}
N -360 840 -280 840 {}
N -360 900 -280 900 {}
N 5920 2820 6000 2820 {}
N 5920 2880 6000 2880 {}
N 5920 2940 6000 2940 {}
N 5920 3000 6000 3000 {}
T {clock buffer} 40 -70 0 0 0.3 0.3 {}
T {twice n for a balanced edge} 350 259 0 0 0.2 0.2 {}
T {min width, small clock pin
load} 350 392 0 0 0.2 0.2 {}
T {twice n for a balanced edge} 990 259 0 0 0.2 0.2 {}
T {fanout of four to the pre_n,
clk_low and wlen gates} 990 392 0 0 0.2 0.2 {}
T {clk_low} 1320 -70 0 0 0.3 0.3 {}
T {twice n for a balanced edge} 1630 259 0 0 0.2 0.2 {}
T {min width, resets the done
latch} 1630 392 0 0 0.2 0.2 {}
T {pre_b driver} 1960 -70 0 0 0.3 0.3 {}
T {series pair, pre_b fall is not
timed} 2270 112 0 0 0.2 0.2 {}
T {series pair, pre_b fall is not
timed} 2270 252 0 0 0.2 0.2 {}
T {min width, drives the pre_b
driver gate at fanout 4} 2270 392 0 0 0.2 0.2 {}
T {wide against the series pair,
so dwl must fall low before
pre_b falls} 2690 385 0 0 0.2 0.2 {}
T {four precharge selects, four
write drivers and 100 um of
wire} 3330 245 0 0 0.2 0.2 {}
T {half the pull-up, fall waits
on dwl anyway} 3330 392 0 0 0.2 0.2 {}
T {latch enable} 3660 -70 0 0 0.3 0.3 {}
T {series pair, the opening edge
is not timed} 3970 112 0 0 0.2 0.2 {}
T {series pair, the opening edge
is not timed} 3970 252 0 0 0.2 0.2 {}
T {closes 13 latches one stage
after the clk pin} 3970 392 0 0 0.2 0.2 {}
T {min width, pre_b rises after
clk} 4390 392 0 0 0.2 0.2 {}
T {closes the pfet side of 13
latches} 5030 252 0 0 0.2 0.2 {}
T {min width, the opening edge is
not timed} 5030 392 0 0 0.2 0.2 {}
T {cs inverter} 40 730 0 0 0.3 0.3 {}
T {twice n for a balanced edge} 350 1339 0 0 0.2 0.2 {}
T {min width, static in the
access} 350 1472 0 0 0.2 0.2 {}
T {we inverter} 680 730 0 0 0.3 0.3 {}
T {twice n for a balanced edge} 990 1339 0 0 0.2 0.2 {}
T {min width, static in the
access} 990 1472 0 0 0.2 0.2 {}
T {pd nor} 1320 730 0 0 0.3 0.3 {}
T {four in series into two min
gates, light load on each pd} 1630 912 0 0 0.2 0.2 {}
T {four in series into two min
gates, light load on each pd} 1630 1052 0 0 0.2 0.2 {}
T {four in series into two min
gates, light load on each pd} 1630 1192 0 0 0.2 0.2 {}
T {four in series into two min
gates, light load on each pd} 1630 1332 0 0 0.2 0.2 {}
T {min width, holds fb low
between reads} 1630 1472 0 0 0.2 0.2 {}
T {min width, holds fb low
between reads} 2050 1472 0 0 0.2 0.2 {}
T {min width, holds fb low
between reads} 2470 1472 0 0 0.2 0.2 {}
T {min width, holds fb low
between reads} 2890 1472 0 0 0.2 0.2 {}
T {done latch} 3220 730 0 0 0.3 0.3 {}
T {series pair of the done latch} 3530 1199 0 0 0.2 0.2 {}
T {series pair of the done latch} 3530 1339 0 0 0.2 0.2 {}
T {min width, clears while clk is
low} 3530 1472 0 0 0.2 0.2 {}
T {min width latch device} 3950 1479 0 0 0.2 0.2 {}
T {series pair of the done latch} 4590 1199 0 0 0.2 0.2 {}
T {series pair of the done latch} 4590 1339 0 0 0.2 0.2 {}
T {min width, sets on the fb
pulse} 4590 1472 0 0 0.2 0.2 {}
T {min width latch device} 5010 1479 0 0 0.2 0.2 {}
T {wlen driver} 40 1810 0 0 0.3 0.3 {}
T {min width, keeps the pre_b tap
light} 350 1992 0 0 0.2 0.2 {}
T {min width, ends writes at the
clk fall} 770 1992 0 0 0.2 0.2 {}
T {min width, static in the
access} 1190 1992 0 0 0.2 0.2 {}
T {min width, ends reads on the
done set after the data lines
have swung} 1610 1985 0 0 0.2 0.2 {}
T {pre_b_far next to the output,
it arrives last} 350 2132 0 0 0.2 0.2 {}
T {four in series, half again the
width} 350 2272 0 0 0.2 0.2 {}
T {four in series, half again the
width} 350 2412 0 0 0.2 0.2 {}
T {four in series, half again the
width} 350 2552 0 0 0.2 0.2 {}
T {five select nands, the se and
wdrv nands and 50 um of wire} 2250 1992 0 0 0.2 0.2 {}
T {half the pull-up, wlen fall is
not critical} 2250 2132 0 0 0.2 0.2 {}
T {se driver} 2580 1810 0 0 0.3 0.3 {}
T {min width, light wlen load} 2890 1999 0 0 0.2 0.2 {}
T {min width, static in the
access} 3310 1992 0 0 0.2 0.2 {}
T {wlen next to the output, it
arrives last} 2890 2132 0 0 0.2 0.2 {}
T {two in series, a fanout of
four into the se driver} 2890 2272 0 0 0.2 0.2 {}
T {four slices of small switches
and 11 fF of wire each, and
100 um of wire} 3950 1985 0 0 0.2 0.2 {}
T {half the pull-up, se fall is
not critical} 3950 2132 0 0 0.2 0.2 {}
T {wdrv driver} 4280 1810 0 0 0.3 0.3 {}
T {min width, light wlen load} 4590 1999 0 0 0.2 0.2 {}
T {static in the access} 5010 1999 0 0 0.2 0.2 {}
T {wlen next to the output, it
arrives last} 4590 2132 0 0 0.2 0.2 {}
T {two in series} 4590 2279 0 0 0.2 0.2 {}
T {four write drivers and 100 um
of wire} 5650 1992 0 0 0.2 0.2 {}
T {half the pull-up, release is
not critical} 5650 2132 0 0 0.2 0.2 {}
T {pre_b falls only after dwl. the wide dwl pull-down keeps pre_n low until dwl is well below
half supply.} 0 3120 0 0 0.2 0.2 {}
T {the done latch clears from clk_low, one stage after clk_buf falls. clearing it from clk_b
would let not_done rise while clk_buf is still high and pulse wlen at the clk fall.} 0 3178 0 0 0.2 0.2 {}
T {the latches close from the clk pin through one nor stage, not from pre_b, so their hold
time is negative. they open only when pre_b has fallen, which waits on dwl.} 0 3236 0 0 0.2 0.2 {}
T {the clock buffer, the latch enable, pre_b, wlen, se and wdrv drivers have supply pins of
their own, tied at the top level, so that a testbench can book their energy.} 0 3294 0 0 0.2 0.2 {}
