v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 0 0 0 {name=p2 lab=vdd_colpre}
C {iopin.sym} -360 60 0 0 {name=p3 lab=vss}
C {ipin.sym} -360 120 0 0 {name=p4 lab=a0}
C {ipin.sym} -360 180 0 0 {name=p5 lab=a1}
C {ipin.sym} -360 240 0 0 {name=p6 lab=wlen}
C {ipin.sym} -360 300 0 0 {name=p7 lab=pre_b}
C {opin.sym} 5580 4660 0 0 {name=p8 lab=csel0_b}
C {opin.sym} 5580 4720 0 0 {name=p9 lab=csel1_b}
C {opin.sym} 5580 4780 0 0 {name=p10 lab=csel2_b}
C {opin.sym} 5580 4840 0 0 {name=p11 lab=csel3_b}
C {opin.sym} 5580 4900 0 0 {name=p12 lab=dsel_b}
C {opin.sym} 5580 4960 0 0 {name=p13 lab=csel0}
C {opin.sym} 5580 1000 0 0 {name=p14 lab=csel1}
C {opin.sym} 5580 5020 0 0 {name=p15 lab=csel2}
C {opin.sym} 5580 1800 0 0 {name=p16 lab=csel3}
C {opin.sym} 5580 5080 0 0 {name=p17 lab=pre0_b}
C {opin.sym} 5580 3400 0 0 {name=p18 lab=pre1_b}
C {opin.sym} 5580 5140 0 0 {name=p19 lab=pre2_b}
C {opin.sym} 5580 4200 0 0 {name=p20 lab=pre3_b}
C {sky130_fd_pr/pfet_01v8.sym} 220 270 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 410 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 270 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 410 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 130 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 270 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 410 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 410 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 130 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 270 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 410 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2980 410 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3620 130 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3620 270 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3620 410 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4040 410 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4680 130 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4680 270 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4680 410 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5100 410 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 930 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 930 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 1070 0 0 {name=M23 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 1210 0 0 {name=M24 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 930 0 0 {name=M25 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1070 0 0 {name=M26 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 930 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2340 930 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1070 0 0 {name=M29 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1210 0 0 {name=M30 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2980 930 0 0 {name=M31 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1070 0 0 {name=M32 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 1730 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 1730 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 1870 0 0 {name=M35 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 2010 0 0 {name=M36 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1730 0 0 {name=M37 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1870 0 0 {name=M38 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1730 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1730 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1870 0 0 {name=M41 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2010 0 0 {name=M42 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2980 1730 0 0 {name=M43 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1870 0 0 {name=M44 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 2530 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 2530 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 2670 0 0 {name=M47 L=0.15 W=0.8 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 2810 0 0 {name=M48 L=0.15 W=0.8 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2530 0 0 {name=M49 L=0.15 W=0.63 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2670 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2670 0 0 {name=M51 L=0.15 W=3.78 nf=1 mult=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 2670 0 0 {name=M52 L=0.15 W=3.78 nf=1 mult=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 3330 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 3330 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 3470 0 0 {name=M55 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 3610 0 0 {name=M56 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 3330 0 0 {name=M57 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 3470 0 0 {name=M58 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 3330 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2340 3330 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 3470 0 0 {name=M61 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 3610 0 0 {name=M62 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2980 3330 0 0 {name=M63 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2980 3470 0 0 {name=M64 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 4130 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 4130 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 4270 0 0 {name=M67 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 4410 0 0 {name=M68 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 4130 0 0 {name=M69 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 4270 0 0 {name=M70 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1920 4130 0 0 {name=M71 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2340 4130 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 4270 0 0 {name=M73 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 4410 0 0 {name=M74 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2980 4130 0 0 {name=M75 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2980 4270 0 0 {name=M76 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 340 0 0 {name=l1 lab=a0}
C {lab_pin.sym} 640 340 0 1 {name=l2 lab=a0_b}
C {lab_pin.sym} 810 340 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 1280 340 0 1 {name=l4 lab=a1_b}
C {lab_pin.sym} 1520 200 0 1 {name=l5 lab=dec0_p}
C {lab_pin.sym} 1520 270 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 1480 130 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 1480 410 0 0 {name=l8 lab=a1}
C {lab_pin.sym} 1480 270 0 0 {name=l9 lab=a0}
C {lab_pin.sym} 1900 410 0 0 {name=l10 lab=a0}
C {lab_pin.sym} 2340 340 0 1 {name=l11 lab=dec0}
C {lab_pin.sym} 2580 200 0 1 {name=l12 lab=dec1_p}
C {lab_pin.sym} 2580 270 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 2540 130 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 2540 410 0 0 {name=l15 lab=a1}
C {lab_pin.sym} 2540 270 0 0 {name=l16 lab=a0_b}
C {lab_pin.sym} 2960 410 0 0 {name=l17 lab=a0_b}
C {lab_pin.sym} 3400 340 0 1 {name=l18 lab=dec1}
C {lab_pin.sym} 3640 200 0 1 {name=l19 lab=dec2_p}
C {lab_pin.sym} 3640 270 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 3600 130 0 0 {name=l21 lab=a1_b}
C {lab_pin.sym} 3600 410 0 0 {name=l22 lab=a1_b}
C {lab_pin.sym} 3600 270 0 0 {name=l23 lab=a0}
C {lab_pin.sym} 4020 410 0 0 {name=l24 lab=a0}
C {lab_pin.sym} 4460 340 0 1 {name=l25 lab=dec2}
C {lab_pin.sym} 4700 200 0 1 {name=l26 lab=dec3_p}
C {lab_pin.sym} 4700 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 4660 130 0 0 {name=l28 lab=a1_b}
C {lab_pin.sym} 4660 410 0 0 {name=l29 lab=a1_b}
C {lab_pin.sym} 4660 270 0 0 {name=l30 lab=a0_b}
C {lab_pin.sym} 5080 410 0 0 {name=l31 lab=a0_b}
C {lab_pin.sym} 5520 340 0 1 {name=l32 lab=dec3}
C {lab_pin.sym} 40 0 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 40 540 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 240 1070 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 240 1140 0 1 {name=l36 lab=csel0_stack}
C {lab_pin.sym} 170 1000 0 0 {name=l37 lab=wlen}
C {lab_pin.sym} 620 930 0 0 {name=l38 lab=dec0}
C {lab_pin.sym} 200 1210 0 0 {name=l39 lab=dec0}
C {lab_pin.sym} 1060 1000 0 1 {name=l40 lab=csel0_b}
C {lab_pin.sym} 1700 1000 0 1 {name=l41 lab=csel0}
C {lab_pin.sym} 1940 1070 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1940 1140 0 1 {name=l43 lab=csel1_stack}
C {lab_pin.sym} 1870 1000 0 0 {name=l44 lab=wlen}
C {lab_pin.sym} 2320 930 0 0 {name=l45 lab=dec1}
C {lab_pin.sym} 1900 1210 0 0 {name=l46 lab=dec1}
C {lab_pin.sym} 2760 1000 0 1 {name=l47 lab=csel1_b}
C {lab_pin.sym} 40 800 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 40 1340 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 240 1870 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 240 1940 0 1 {name=l51 lab=csel2_stack}
C {lab_pin.sym} 170 1800 0 0 {name=l52 lab=wlen}
C {lab_pin.sym} 620 1730 0 0 {name=l53 lab=dec2}
C {lab_pin.sym} 200 2010 0 0 {name=l54 lab=dec2}
C {lab_pin.sym} 1060 1800 0 1 {name=l55 lab=csel2_b}
C {lab_pin.sym} 1700 1800 0 1 {name=l56 lab=csel2}
C {lab_pin.sym} 1940 1870 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1940 1940 0 1 {name=l58 lab=csel3_stack}
C {lab_pin.sym} 1870 1800 0 0 {name=l59 lab=wlen}
C {lab_pin.sym} 2320 1730 0 0 {name=l60 lab=dec3}
C {lab_pin.sym} 1900 2010 0 0 {name=l61 lab=dec3}
C {lab_pin.sym} 2760 1800 0 1 {name=l62 lab=csel3_b}
C {lab_pin.sym} 40 1600 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 40 2140 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 240 2670 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 240 2740 0 1 {name=l66 lab=dummy_stack}
C {lab_pin.sym} 170 2600 0 0 {name=l67 lab=wlen}
C {lab_pin.sym} 620 2530 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 200 2810 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1060 2600 0 1 {name=l70 lab=dsel_b}
C {lab_pin.sym} 1700 2600 0 1 {name=l71 lab=dummy_csel}
C {lab_pin.sym} 1940 2670 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1900 2670 0 0 {name=l73 lab=dsel_b}
C {lab_pin.sym} 2540 2670 0 0 {name=l74 lab=dsel_b}
C {lab_pin.sym} 40 2400 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 40 2940 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 240 3470 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 240 3540 0 1 {name=l78 lab=pre0_stack}
C {lab_pin.sym} 170 3400 0 0 {name=l79 lab=pre_b}
C {lab_pin.sym} 620 3330 0 0 {name=l80 lab=dec0}
C {lab_pin.sym} 200 3610 0 0 {name=l81 lab=dec0}
C {lab_pin.sym} 1060 3400 0 1 {name=l82 lab=pre0_n}
C {lab_pin.sym} 1700 3400 0 1 {name=l83 lab=pre0_b}
C {lab_pin.sym} 1940 3470 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1940 3540 0 1 {name=l85 lab=pre1_stack}
C {lab_pin.sym} 1870 3400 0 0 {name=l86 lab=pre_b}
C {lab_pin.sym} 2320 3330 0 0 {name=l87 lab=dec1}
C {lab_pin.sym} 1900 3610 0 0 {name=l88 lab=dec1}
C {lab_pin.sym} 2760 3400 0 1 {name=l89 lab=pre1_n}
C {lab_pin.sym} 40 3200 0 0 {name=l90 lab=vdd_colpre}
C {lab_pin.sym} 40 3740 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 240 4270 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 240 4340 0 1 {name=l93 lab=pre2_stack}
C {lab_pin.sym} 170 4200 0 0 {name=l94 lab=pre_b}
C {lab_pin.sym} 620 4130 0 0 {name=l95 lab=dec2}
C {lab_pin.sym} 200 4410 0 0 {name=l96 lab=dec2}
C {lab_pin.sym} 1060 4200 0 1 {name=l97 lab=pre2_n}
C {lab_pin.sym} 1700 4200 0 1 {name=l98 lab=pre2_b}
C {lab_pin.sym} 1940 4270 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1940 4340 0 1 {name=l100 lab=pre3_stack}
C {lab_pin.sym} 1870 4200 0 0 {name=l101 lab=pre_b}
C {lab_pin.sym} 2320 4130 0 0 {name=l102 lab=dec3}
C {lab_pin.sym} 1900 4410 0 0 {name=l103 lab=dec3}
C {lab_pin.sym} 2760 4200 0 1 {name=l104 lab=pre3_n}
C {lab_pin.sym} 40 4000 0 0 {name=l105 lab=vdd_colpre}
C {lab_pin.sym} 40 4540 0 0 {name=l106 lab=vss}
C {lab_pin.sym} -280 -60 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} -280 0 0 1 {name=l108 lab=vdd_colpre}
C {lab_pin.sym} -280 60 0 1 {name=l109 lab=vss}
C {lab_pin.sym} -280 120 0 1 {name=l110 lab=a0}
C {lab_pin.sym} -280 180 0 1 {name=l111 lab=a1}
C {lab_pin.sym} -280 240 0 1 {name=l112 lab=wlen}
C {lab_pin.sym} -280 300 0 1 {name=l113 lab=pre_b}
C {lab_pin.sym} 5500 4660 0 0 {name=l114 lab=csel0_b}
C {lab_pin.sym} 5500 4720 0 0 {name=l115 lab=csel1_b}
C {lab_pin.sym} 5500 4780 0 0 {name=l116 lab=csel2_b}
C {lab_pin.sym} 5500 4840 0 0 {name=l117 lab=csel3_b}
C {lab_pin.sym} 5500 4900 0 0 {name=l118 lab=dsel_b}
C {lab_pin.sym} 5500 4960 0 0 {name=l119 lab=csel0}
C {lab_pin.sym} 5500 5020 0 0 {name=l120 lab=csel2}
C {lab_pin.sym} 5500 5080 0 0 {name=l121 lab=pre0_b}
C {lab_pin.sym} 5500 5140 0 0 {name=l122 lab=pre2_b}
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
N 880 340 1280 340 {}
N 1520 60 1520 100 {}
N 1520 160 1520 200 {}
N 1520 130 1520 100 {}
N 1520 200 1520 240 {}
N 1520 300 1520 340 {}
N 1520 60 1520 0 {}
N 1520 340 1520 380 {}
N 1520 440 1520 480 {}
N 1520 410 1520 440 {}
N 1940 340 1940 380 {}
N 1940 440 1940 480 {}
N 1940 410 1940 440 {}
N 1520 340 1940 340 {}
N 1520 480 1940 480 {}
N 1520 480 1520 540 {}
N 1520 340 2340 340 {}
N 2580 60 2580 100 {}
N 2580 160 2580 200 {}
N 2580 130 2580 100 {}
N 2580 200 2580 240 {}
N 2580 300 2580 340 {}
N 2580 60 2580 0 {}
N 2580 340 2580 380 {}
N 2580 440 2580 480 {}
N 2580 410 2580 440 {}
N 3000 340 3000 380 {}
N 3000 440 3000 480 {}
N 3000 410 3000 440 {}
N 2580 340 3000 340 {}
N 2580 480 3000 480 {}
N 2580 480 2580 540 {}
N 2580 340 3400 340 {}
N 3640 60 3640 100 {}
N 3640 160 3640 200 {}
N 3640 130 3640 100 {}
N 3640 200 3640 240 {}
N 3640 300 3640 340 {}
N 3640 60 3640 0 {}
N 3640 340 3640 380 {}
N 3640 440 3640 480 {}
N 3640 410 3640 440 {}
N 4060 340 4060 380 {}
N 4060 440 4060 480 {}
N 4060 410 4060 440 {}
N 3640 340 4060 340 {}
N 3640 480 4060 480 {}
N 3640 480 3640 540 {}
N 3640 340 4460 340 {}
N 4700 60 4700 100 {}
N 4700 160 4700 200 {}
N 4700 130 4700 100 {}
N 4700 200 4700 240 {}
N 4700 300 4700 340 {}
N 4700 60 4700 0 {}
N 4700 340 4700 380 {}
N 4700 440 4700 480 {}
N 4700 410 4700 440 {}
N 5120 340 5120 380 {}
N 5120 440 5120 480 {}
N 5120 410 5120 440 {}
N 4700 340 5120 340 {}
N 4700 480 5120 480 {}
N 4700 480 4700 540 {}
N 4700 340 5520 340 {}
N 40 0 5480 0 {}
N 40 540 5480 540 {}
N 240 860 240 900 {}
N 240 960 240 1000 {}
N 240 930 240 900 {}
N 660 860 660 900 {}
N 660 960 660 1000 {}
N 660 930 660 900 {}
N 240 860 660 860 {}
N 240 1000 660 1000 {}
N 240 860 240 800 {}
N 240 1000 240 1040 {}
N 240 1100 240 1140 {}
N 240 1140 240 1180 {}
N 240 1240 240 1280 {}
N 240 1210 240 1240 {}
N 240 1280 240 1340 {}
N 200 930 170 930 {}
N 200 1070 170 1070 {}
N 170 930 170 1000 {}
N 170 1000 170 1070 {}
N 240 1000 1060 1000 {}
N 1300 860 1300 900 {}
N 1300 960 1300 1000 {}
N 1300 930 1300 900 {}
N 1300 860 1300 800 {}
N 1300 1000 1300 1040 {}
N 1300 1100 1300 1140 {}
N 1300 1070 1300 1100 {}
N 1300 1140 1300 1340 {}
N 1260 930 1230 930 {}
N 1260 1070 1230 1070 {}
N 1230 930 1230 1000 {}
N 1230 1000 1230 1070 {}
N 1060 1000 1230 1000 {}
N 1300 1000 1700 1000 {}
N 1940 860 1940 900 {}
N 1940 960 1940 1000 {}
N 1940 930 1940 900 {}
N 2360 860 2360 900 {}
N 2360 960 2360 1000 {}
N 2360 930 2360 900 {}
N 1940 860 2360 860 {}
N 1940 1000 2360 1000 {}
N 1940 860 1940 800 {}
N 1940 1000 1940 1040 {}
N 1940 1100 1940 1140 {}
N 1940 1140 1940 1180 {}
N 1940 1240 1940 1280 {}
N 1940 1210 1940 1240 {}
N 1940 1280 1940 1340 {}
N 1900 930 1870 930 {}
N 1900 1070 1870 1070 {}
N 1870 930 1870 1000 {}
N 1870 1000 1870 1070 {}
N 1940 1000 2760 1000 {}
N 3000 860 3000 900 {}
N 3000 960 3000 1000 {}
N 3000 930 3000 900 {}
N 3000 860 3000 800 {}
N 3000 1000 3000 1040 {}
N 3000 1100 3000 1140 {}
N 3000 1070 3000 1100 {}
N 3000 1140 3000 1340 {}
N 2960 930 2930 930 {}
N 2960 1070 2930 1070 {}
N 2930 930 2930 1000 {}
N 2930 1000 2930 1070 {}
N 2760 1000 2930 1000 {}
N 3000 1000 5580 1000 {}
N 40 800 3360 800 {}
N 40 1340 3360 1340 {}
N 240 1660 240 1700 {}
N 240 1760 240 1800 {}
N 240 1730 240 1700 {}
N 660 1660 660 1700 {}
N 660 1760 660 1800 {}
N 660 1730 660 1700 {}
N 240 1660 660 1660 {}
N 240 1800 660 1800 {}
N 240 1660 240 1600 {}
N 240 1800 240 1840 {}
N 240 1900 240 1940 {}
N 240 1940 240 1980 {}
N 240 2040 240 2080 {}
N 240 2010 240 2040 {}
N 240 2080 240 2140 {}
N 200 1730 170 1730 {}
N 200 1870 170 1870 {}
N 170 1730 170 1800 {}
N 170 1800 170 1870 {}
N 240 1800 1060 1800 {}
N 1300 1660 1300 1700 {}
N 1300 1760 1300 1800 {}
N 1300 1730 1300 1700 {}
N 1300 1660 1300 1600 {}
N 1300 1800 1300 1840 {}
N 1300 1900 1300 1940 {}
N 1300 1870 1300 1900 {}
N 1300 1940 1300 2140 {}
N 1260 1730 1230 1730 {}
N 1260 1870 1230 1870 {}
N 1230 1730 1230 1800 {}
N 1230 1800 1230 1870 {}
N 1060 1800 1230 1800 {}
N 1300 1800 1700 1800 {}
N 1940 1660 1940 1700 {}
N 1940 1760 1940 1800 {}
N 1940 1730 1940 1700 {}
N 2360 1660 2360 1700 {}
N 2360 1760 2360 1800 {}
N 2360 1730 2360 1700 {}
N 1940 1660 2360 1660 {}
N 1940 1800 2360 1800 {}
N 1940 1660 1940 1600 {}
N 1940 1800 1940 1840 {}
N 1940 1900 1940 1940 {}
N 1940 1940 1940 1980 {}
N 1940 2040 1940 2080 {}
N 1940 2010 1940 2040 {}
N 1940 2080 1940 2140 {}
N 1900 1730 1870 1730 {}
N 1900 1870 1870 1870 {}
N 1870 1730 1870 1800 {}
N 1870 1800 1870 1870 {}
N 1940 1800 2760 1800 {}
N 3000 1660 3000 1700 {}
N 3000 1760 3000 1800 {}
N 3000 1730 3000 1700 {}
N 3000 1660 3000 1600 {}
N 3000 1800 3000 1840 {}
N 3000 1900 3000 1940 {}
N 3000 1870 3000 1900 {}
N 3000 1940 3000 2140 {}
N 2960 1730 2930 1730 {}
N 2960 1870 2930 1870 {}
N 2930 1730 2930 1800 {}
N 2930 1800 2930 1870 {}
N 2760 1800 2930 1800 {}
N 3000 1800 5580 1800 {}
N 40 1600 3360 1600 {}
N 40 2140 3360 2140 {}
N 240 2460 240 2500 {}
N 240 2560 240 2600 {}
N 240 2530 240 2500 {}
N 660 2460 660 2500 {}
N 660 2560 660 2600 {}
N 660 2530 660 2500 {}
N 240 2460 660 2460 {}
N 240 2600 660 2600 {}
N 240 2460 240 2400 {}
N 240 2600 240 2640 {}
N 240 2700 240 2740 {}
N 240 2740 240 2780 {}
N 240 2840 240 2880 {}
N 240 2810 240 2840 {}
N 240 2880 240 2940 {}
N 200 2530 170 2530 {}
N 200 2670 170 2670 {}
N 170 2530 170 2600 {}
N 170 2600 170 2670 {}
N 240 2600 1060 2600 {}
N 1300 2460 1300 2500 {}
N 1300 2560 1300 2600 {}
N 1300 2530 1300 2500 {}
N 1300 2460 1300 2400 {}
N 1300 2600 1300 2640 {}
N 1300 2700 1300 2740 {}
N 1300 2670 1300 2700 {}
N 1300 2740 1300 2940 {}
N 1260 2530 1230 2530 {}
N 1260 2670 1230 2670 {}
N 1230 2530 1230 2600 {}
N 1230 2600 1230 2670 {}
N 1060 2600 1230 2600 {}
N 1300 2600 1700 2600 {}
N 1940 2600 1940 2640 {}
N 1940 2700 1940 2740 {}
N 1940 2640 1980 2640 {}
N 1980 2640 1980 2700 {}
N 1980 2700 1940 2700 {}
N 1940 2740 1940 2940 {}
N 2580 2600 2580 2640 {}
N 2580 2700 2580 2740 {}
N 2580 2640 2620 2640 {}
N 2620 2640 2620 2700 {}
N 2620 2700 2580 2700 {}
N 2580 2670 2580 2640 {}
N 2580 2740 2580 2940 {}
N 40 2400 1660 2400 {}
N 40 2940 2940 2940 {}
N 240 3260 240 3300 {}
N 240 3360 240 3400 {}
N 240 3330 240 3300 {}
N 660 3260 660 3300 {}
N 660 3360 660 3400 {}
N 660 3330 660 3300 {}
N 240 3260 660 3260 {}
N 240 3400 660 3400 {}
N 240 3260 240 3200 {}
N 240 3400 240 3440 {}
N 240 3500 240 3540 {}
N 240 3540 240 3580 {}
N 240 3640 240 3680 {}
N 240 3610 240 3640 {}
N 240 3680 240 3740 {}
N 200 3330 170 3330 {}
N 200 3470 170 3470 {}
N 170 3330 170 3400 {}
N 170 3400 170 3470 {}
N 240 3400 1060 3400 {}
N 1300 3260 1300 3300 {}
N 1300 3360 1300 3400 {}
N 1300 3330 1300 3300 {}
N 1300 3260 1300 3200 {}
N 1300 3400 1300 3440 {}
N 1300 3500 1300 3540 {}
N 1300 3470 1300 3500 {}
N 1300 3540 1300 3740 {}
N 1260 3330 1230 3330 {}
N 1260 3470 1230 3470 {}
N 1230 3330 1230 3400 {}
N 1230 3400 1230 3470 {}
N 1060 3400 1230 3400 {}
N 1300 3400 1700 3400 {}
N 1940 3260 1940 3300 {}
N 1940 3360 1940 3400 {}
N 1940 3330 1940 3300 {}
N 2360 3260 2360 3300 {}
N 2360 3360 2360 3400 {}
N 2360 3330 2360 3300 {}
N 1940 3260 2360 3260 {}
N 1940 3400 2360 3400 {}
N 1940 3260 1940 3200 {}
N 1940 3400 1940 3440 {}
N 1940 3500 1940 3540 {}
N 1940 3540 1940 3580 {}
N 1940 3640 1940 3680 {}
N 1940 3610 1940 3640 {}
N 1940 3680 1940 3740 {}
N 1900 3330 1870 3330 {}
N 1900 3470 1870 3470 {}
N 1870 3330 1870 3400 {}
N 1870 3400 1870 3470 {}
N 1940 3400 2760 3400 {}
N 3000 3260 3000 3300 {}
N 3000 3360 3000 3400 {}
N 3000 3330 3000 3300 {}
N 3000 3260 3000 3200 {}
N 3000 3400 3000 3440 {}
N 3000 3500 3000 3540 {}
N 3000 3470 3000 3500 {}
N 3000 3540 3000 3740 {}
N 2960 3330 2930 3330 {}
N 2960 3470 2930 3470 {}
N 2930 3330 2930 3400 {}
N 2930 3400 2930 3470 {}
N 2760 3400 2930 3400 {}
N 3000 3400 5580 3400 {}
N 40 3200 3360 3200 {}
N 40 3740 3360 3740 {}
N 240 4060 240 4100 {}
N 240 4160 240 4200 {}
N 240 4130 240 4100 {}
N 660 4060 660 4100 {}
N 660 4160 660 4200 {}
N 660 4130 660 4100 {}
N 240 4060 660 4060 {}
N 240 4200 660 4200 {}
N 240 4060 240 4000 {}
N 240 4200 240 4240 {}
N 240 4300 240 4340 {}
N 240 4340 240 4380 {}
N 240 4440 240 4480 {}
N 240 4410 240 4440 {}
N 240 4480 240 4540 {}
N 200 4130 170 4130 {}
N 200 4270 170 4270 {}
N 170 4130 170 4200 {}
N 170 4200 170 4270 {}
N 240 4200 1060 4200 {}
N 1300 4060 1300 4100 {}
N 1300 4160 1300 4200 {}
N 1300 4130 1300 4100 {}
N 1300 4060 1300 4000 {}
N 1300 4200 1300 4240 {}
N 1300 4300 1300 4340 {}
N 1300 4270 1300 4300 {}
N 1300 4340 1300 4540 {}
N 1260 4130 1230 4130 {}
N 1260 4270 1230 4270 {}
N 1230 4130 1230 4200 {}
N 1230 4200 1230 4270 {}
N 1060 4200 1230 4200 {}
N 1300 4200 1700 4200 {}
N 1940 4060 1940 4100 {}
N 1940 4160 1940 4200 {}
N 1940 4130 1940 4100 {}
N 2360 4060 2360 4100 {}
N 2360 4160 2360 4200 {}
N 2360 4130 2360 4100 {}
N 1940 4060 2360 4060 {}
N 1940 4200 2360 4200 {}
N 1940 4060 1940 4000 {}
N 1940 4200 1940 4240 {}
N 1940 4300 1940 4340 {}
N 1940 4340 1940 4380 {}
N 1940 4440 1940 4480 {}
N 1940 4410 1940 4440 {}
N 1940 4480 1940 4540 {}
N 1900 4130 1870 4130 {}
N 1900 4270 1870 4270 {}
N 1870 4130 1870 4200 {}
N 1870 4200 1870 4270 {}
N 1940 4200 2760 4200 {}
N 3000 4060 3000 4100 {}
N 3000 4160 3000 4200 {}
N 3000 4130 3000 4100 {}
N 3000 4060 3000 4000 {}
N 3000 4200 3000 4240 {}
N 3000 4300 3000 4340 {}
N 3000 4270 3000 4300 {}
N 3000 4340 3000 4540 {}
N 2960 4130 2930 4130 {}
N 2960 4270 2930 4270 {}
N 2930 4130 2930 4200 {}
N 2930 4200 2930 4270 {}
N 2760 4200 2930 4200 {}
N 3000 4200 5580 4200 {}
N 40 4000 3360 4000 {}
N 40 4540 3360 4540 {}
N -360 -60 -280 -60 {}
N -360 0 -280 0 {}
N -360 60 -280 60 {}
N -360 120 -280 120 {}
N -360 180 -280 180 {}
N -360 240 -280 240 {}
N -360 300 -280 300 {}
N 5500 4660 5580 4660 {}
N 5500 4720 5580 4720 {}
N 5500 4780 5580 4780 {}
N 5500 4840 5580 4840 {}
N 5500 4900 5580 4900 {}
N 5500 4960 5580 4960 {}
N 5500 5020 5580 5020 {}
N 5500 5080 5580 5080 {}
N 5500 5140 5580 5140 {}
T {a0 inverter} 40 -70 0 0 0.3 0.3 {}
T {twice n for a balanced edge} 350 259 0 0 0.2 0.2 {}
T {min width, decode settles in
the low phase} 350 392 0 0 0.2 0.2 {}
T {a1 inverter} 680 -70 0 0 0.3 0.3 {}
T {twice n for a balanced edge} 990 259 0 0 0.2 0.2 {}
T {min width, decode settles in
the low phase} 990 392 0 0 0.2 0.2 {}
T {dec0 nor} 1320 -70 0 0 0.3 0.3 {}
T {series pair, the decode
settles in the low phase} 1630 112 0 0 0.2 0.2 {}
T {series pair, the decode
settles in the low phase} 1630 252 0 0 0.2 0.2 {}
T {min width, static in the
access} 1630 392 0 0 0.2 0.2 {}
T {min width, static in the
access} 2050 392 0 0 0.2 0.2 {}
T {dec1 nor} 2380 -70 0 0 0.3 0.3 {}
T {series pair, the decode
settles in the low phase} 2690 112 0 0 0.2 0.2 {}
T {series pair, the decode
settles in the low phase} 2690 252 0 0 0.2 0.2 {}
T {min width, static in the
access} 2690 392 0 0 0.2 0.2 {}
T {min width, static in the
access} 3110 392 0 0 0.2 0.2 {}
T {dec2 nor} 3440 -70 0 0 0.3 0.3 {}
T {series pair, the decode
settles in the low phase} 3750 112 0 0 0.2 0.2 {}
T {series pair, the decode
settles in the low phase} 3750 252 0 0 0.2 0.2 {}
T {min width, static in the
access} 3750 392 0 0 0.2 0.2 {}
T {min width, static in the
access} 4170 392 0 0 0.2 0.2 {}
T {dec3 nor} 4500 -70 0 0 0.3 0.3 {}
T {series pair, the decode
settles in the low phase} 4810 112 0 0 0.2 0.2 {}
T {series pair, the decode
settles in the low phase} 4810 252 0 0 0.2 0.2 {}
T {min width, static in the
access} 4810 392 0 0 0.2 0.2 {}
T {min width, static in the
access} 5230 392 0 0 0.2 0.2 {}
T {csel0 select} 40 730 0 0 0.3 0.3 {}
T {ends the local wordlines, 16
nor inputs and 48 um of line} 350 912 0 0 0.2 0.2 {}
T {min width, the decode is
static in the access} 770 912 0 0 0.2 0.2 {}
T {wlen next to the output, it
arrives last} 350 1052 0 0 0.2 0.2 {}
T {two in series pull 16 nor
inputs and 48 um of line} 350 1192 0 0 0.2 0.2 {}
T {four mux cells and 100 um of
wire} 1410 912 0 0 0.2 0.2 {}
T {half the pull-up, fall is not
critical} 1410 1052 0 0 0.2 0.2 {}
T {csel1 select} 1740 730 0 0 0.3 0.3 {}
T {ends the local wordlines, 16
nor inputs and 48 um of line} 2050 912 0 0 0.2 0.2 {}
T {min width, the decode is
static in the access} 2470 912 0 0 0.2 0.2 {}
T {wlen next to the output, it
arrives last} 2050 1052 0 0 0.2 0.2 {}
T {two in series pull 16 nor
inputs and 48 um of line} 2050 1192 0 0 0.2 0.2 {}
T {four mux cells and 100 um of
wire} 3110 912 0 0 0.2 0.2 {}
T {half the pull-up, fall is not
critical} 3110 1052 0 0 0.2 0.2 {}
T {csel2 select} 40 1530 0 0 0.3 0.3 {}
T {ends the local wordlines, 16
nor inputs and 48 um of line} 350 1712 0 0 0.2 0.2 {}
T {min width, the decode is
static in the access} 770 1712 0 0 0.2 0.2 {}
T {wlen next to the output, it
arrives last} 350 1852 0 0 0.2 0.2 {}
T {two in series pull 16 nor
inputs and 48 um of line} 350 1992 0 0 0.2 0.2 {}
T {four mux cells and 100 um of
wire} 1410 1712 0 0 0.2 0.2 {}
T {half the pull-up, fall is not
critical} 1410 1852 0 0 0.2 0.2 {}
T {csel3 select} 1740 1530 0 0 0.3 0.3 {}
T {ends the local wordlines, 16
nor inputs and 48 um of line} 2050 1712 0 0 0.2 0.2 {}
T {min width, the decode is
static in the access} 2470 1712 0 0 0.2 0.2 {}
T {wlen next to the output, it
arrives last} 2050 1852 0 0 0.2 0.2 {}
T {two in series pull 16 nor
inputs and 48 um of line} 2050 1992 0 0 0.2 0.2 {}
T {four mux cells and 100 um of
wire} 3110 1712 0 0 0.2 0.2 {}
T {half the pull-up, fall is not
critical} 3110 1852 0 0 0.2 0.2 {}
T {dummy select} 40 2330 0 0 0.3 0.3 {}
T {half a column select, for a
little over half a select
line's load} 350 2505 0 0 0.2 0.2 {}
T {decode input tied true, off;
min width} 770 2512 0 0 0.2 0.2 {}
T {half a column select} 350 2659 0 0 0.2 0.2 {}
T {decode input tied true, on} 350 2799 0 0 0.2 0.2 {}
T {mux select load} 1100 2330 0 0 0.3 0.3 {}
T {half the mux select inverter,
its load on the line} 1410 2512 0 0 0.2 0.2 {}
T {min width, a little over half
the mux select inverter} 1410 2652 0 0 0.2 0.2 {}
T {nor input gates} 1740 2330 0 0 0.3 0.3 {}
T {gates of nine deselected nor
inputs, 0.42 each} 2050 2652 0 0 0.2 0.2 {}
T {gates of nine deselected nor
inputs, 0.42 each} 2690 2652 0 0 0.2 0.2 {}
T {pre0 select} 40 3130 0 0 0.3 0.3 {}
T {min width, light pre_b load} 350 3319 0 0 0.2 0.2 {}
T {min width, the decode is
static in the access} 770 3312 0 0 0.2 0.2 {}
T {pre_b next to the output, it
arrives last} 350 3452 0 0 0.2 0.2 {}
T {two in series, doubled} 350 3599 0 0 0.2 0.2 {}
T {12 precharge gates and 64 um
of wire, off before the
wordline rises} 1410 3305 0 0 0.2 0.2 {}
T {half the pull-up, the bitlines
are restored in the low phase} 1410 3452 0 0 0.2 0.2 {}
T {pre1 select} 1740 3130 0 0 0.3 0.3 {}
T {min width, light pre_b load} 2050 3319 0 0 0.2 0.2 {}
T {min width, the decode is
static in the access} 2470 3312 0 0 0.2 0.2 {}
T {pre_b next to the output, it
arrives last} 2050 3452 0 0 0.2 0.2 {}
T {two in series, doubled} 2050 3599 0 0 0.2 0.2 {}
T {12 precharge gates and 64 um
of wire, off before the
wordline rises} 3110 3305 0 0 0.2 0.2 {}
T {half the pull-up, the bitlines
are restored in the low phase} 3110 3452 0 0 0.2 0.2 {}
T {pre2 select} 40 3930 0 0 0.3 0.3 {}
T {min width, light pre_b load} 350 4119 0 0 0.2 0.2 {}
T {min width, the decode is
static in the access} 770 4112 0 0 0.2 0.2 {}
T {pre_b next to the output, it
arrives last} 350 4252 0 0 0.2 0.2 {}
T {two in series, doubled} 350 4399 0 0 0.2 0.2 {}
T {12 precharge gates and 64 um
of wire, off before the
wordline rises} 1410 4105 0 0 0.2 0.2 {}
T {half the pull-up, the bitlines
are restored in the low phase} 1410 4252 0 0 0.2 0.2 {}
T {pre3 select} 1740 3930 0 0 0.3 0.3 {}
T {min width, light pre_b load} 2050 4119 0 0 0.2 0.2 {}
T {min width, the decode is
static in the access} 2470 4112 0 0 0.2 0.2 {}
T {pre_b next to the output, it
arrives last} 2050 4252 0 0 0.2 0.2 {}
T {two in series, doubled} 2050 4399 0 0 0.2 0.2 {}
T {12 precharge gates and 64 um
of wire, off before the
wordline rises} 3110 4105 0 0 0.2 0.2 {}
T {half the pull-up, the bitlines
are restored in the low phase} 3110 4252 0 0 0.2 0.2 {}
T {dec0 to dec3 decode a1 and a0 statically, so the select gates are two-input and csel_b
needs only two devices in series to pull a line that runs to 16 local wordline nors, about
45 fF; the nor inputs stay small for the same reason.} 0 5260 0 0 0.2 0.2 {}
T {dsel_b is a column select at half width with its decode input tied true. Its line carries
a little over half a real line's load: the dummy's own local wordline driver, the gates of
nine deselected nor inputs, half the mux select inverter and 6 fF of wire. A deselected
driver presents only its nor input gates to a real line, so the nine are gates alone. At
exactly half the load the dummy fell with the far real local wordline at ff_hot, so the
extra two gates and 1 fF make it fall about 20 ps later there.} 0 5332 0 0 0.2 0.2 {}
T {pre0_b to pre3_b follow pre_b for the addressed position only: the other three positions
keep their bitlines precharged through the access, so no bitline floats while leakage
through its cells could droop it. The address changes only while pre_b is low, so the
selects cannot glitch off.} 0 5446 0 0 0.2 0.2 {}
