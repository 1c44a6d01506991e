v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 300 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -820 0 0 {name=p3 lab=se}
C {ipin.sym} -300 -760 0 0 {name=p4 lab=vhl_sel}
C {ipin.sym} -300 -60 0 0 {name=p5 lab=up_out}
C {ipin.sym} -300 30 0 0 {name=p6 lab=up_outb}
C {ipin.sym} -300 120 0 0 {name=p7 lab=lo_out}
C {ipin.sym} -300 210 0 0 {name=p8 lab=lo_outb}
C {opin.sym} 3300 -780 0 0 {name=p9 lab=up_en}
C {opin.sym} 3300 -720 0 0 {name=p10 lab=lo_en}
C {opin.sym} 3300 -660 0 0 {name=p11 lab=arm}
C {opin.sym} 3300 -110 0 0 {name=p12 lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -790 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 -700 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 -610 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 -520 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -810 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -810 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 -810 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -700 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -790 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -700 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -610 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -520 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -810 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -810 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -810 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -700 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -790 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -700 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -610 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -810 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -810 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2820 -700 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2820 -790 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -170 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -170 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 -170 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -170 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 -60 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 30 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 120 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 210 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -170 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=M32 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=M33 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -50 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -170 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -50 0 1 {name=M36 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -170 0 1 {name=M37 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 -360 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -300 -260 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -200 -820 0 1 {name=l3 lab=se}
C {lab_pin.sym} 140 -745 0 1 {name=l4 lab=vhl_selb}
C {lab_pin.sym} 320 -810 0 0 {name=l5 lab=pd}
C {lab_pin.sym} 540 -810 0 0 {name=l6 lab=se}
C {lab_pin.sym} 760 -810 0 0 {name=l7 lab=vhl_sel}
C {lab_pin.sym} 320 -700 0 0 {name=l8 lab=se}
C {lab_pin.sym} 360 -700 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 360 -655 0 1 {name=l10 lab=up_s}
C {lab_pin.sym} 320 -610 0 0 {name=l11 lab=vhl_sel}
C {lab_pin.sym} 360 -610 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 360 -565 0 1 {name=l13 lab=up_t}
C {lab_pin.sym} 320 -520 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 1160 -745 0 1 {name=l15 lab=up_en}
C {lab_pin.sym} 360 -760 0 0 {name=l16 lab=up_enb}
C {lab_pin.sym} 1340 -810 0 0 {name=l17 lab=pd}
C {lab_pin.sym} 1560 -810 0 0 {name=l18 lab=se}
C {lab_pin.sym} 1780 -810 0 0 {name=l19 lab=vhl_selb}
C {lab_pin.sym} 1340 -700 0 0 {name=l20 lab=se}
C {lab_pin.sym} 1380 -700 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1380 -655 0 1 {name=l22 lab=lo_s}
C {lab_pin.sym} 1340 -610 0 0 {name=l23 lab=vhl_selb}
C {lab_pin.sym} 1380 -610 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1380 -565 0 1 {name=l25 lab=lo_t}
C {lab_pin.sym} 1340 -520 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 2180 -745 0 1 {name=l27 lab=lo_en}
C {lab_pin.sym} 1380 -760 0 0 {name=l28 lab=lo_enb}
C {lab_pin.sym} 2360 -810 0 0 {name=l29 lab=se}
C {lab_pin.sym} 2580 -810 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 2360 -700 0 0 {name=l31 lab=se}
C {lab_pin.sym} 2400 -700 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 2400 -655 0 1 {name=l33 lab=arm_s}
C {lab_pin.sym} 2360 -610 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 2980 -745 0 1 {name=l35 lab=arm}
C {lab_pin.sym} 2400 -760 0 0 {name=l36 lab=arm_b}
C {lab_pin.sym} 320 -170 0 0 {name=l37 lab=up_out}
C {lab_pin.sym} 540 -170 0 0 {name=l38 lab=up_outb}
C {lab_pin.sym} 760 -170 0 0 {name=l39 lab=lo_out}
C {lab_pin.sym} 980 -170 0 0 {name=l40 lab=lo_outb}
C {lab_pin.sym} 360 -60 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 360 -15 0 1 {name=l42 lab=n1}
C {lab_pin.sym} 360 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 360 75 0 1 {name=l44 lab=n2}
C {lab_pin.sym} 360 120 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 360 165 0 1 {name=l46 lab=n3}
C {lab_pin.sym} 360 -120 0 0 {name=l47 lab=fire}
C {lab_pin.sym} 1340 5 0 1 {name=l48 lab=eval}
C {lab_pin.sym} 1180 -170 0 0 {name=l49 lab=se}
C {lab_pin.sym} 1180 60 0 0 {name=l50 lab=se}
C {lab_pin.sym} 1500 -170 0 1 {name=l51 lab=pd_b}
C {lab_pin.sym} 1500 -50 0 1 {name=l52 lab=pd_b}
C {lab_pin.sym} 1220 -50 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1460 -50 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1800 -110 0 1 {name=l55 lab=pd_b}
C {lab_pin.sym} 1560 -110 0 1 {name=l56 lab=pd}
C {lab_pin.sym} 3200 -780 0 0 {name=l57 lab=up_en}
C {lab_pin.sym} 3200 -720 0 0 {name=l58 lab=lo_en}
C {lab_pin.sym} 3200 -660 0 0 {name=l59 lab=arm}
C {lab_pin.sym} 3200 -110 0 0 {name=l60 lab=pd}
N -300 -900 3300 -900 {}
N -300 -360 3300 -360 {}
N -300 -260 1900 -260 {}
N -300 300 1900 300 {}
N -300 -820 -200 -820 {}
N -300 -760 -40 -760 {}
N 20 -820 20 -900 {}
N 20 -670 20 -360 {}
N 20 -760 20 -745 {}
N 20 -745 20 -730 {}
N -20 -790 -40 -790 {}
N -40 -790 -40 -760 {}
N -40 -760 -40 -700 {}
N -40 -700 -20 -700 {}
N 20 -790 20 -820 {}
N 20 -700 20 -670 {}
N 20 -745 140 -745 {}
N 360 -840 360 -900 {}
N 360 -780 360 -760 {}
N 360 -810 360 -840 {}
N 580 -840 580 -900 {}
N 580 -780 580 -760 {}
N 580 -810 580 -840 {}
N 800 -840 800 -900 {}
N 800 -780 800 -760 {}
N 800 -810 800 -840 {}
N 360 -760 580 -760 {}
N 580 -760 800 -760 {}
N 360 -760 360 -730 {}
N 360 -670 360 -655 {}
N 360 -655 360 -640 {}
N 360 -580 360 -565 {}
N 360 -565 360 -550 {}
N 360 -520 360 -490 {}
N 360 -490 360 -360 {}
N 800 -760 960 -760 {}
N 1020 -820 1020 -900 {}
N 1020 -670 1020 -360 {}
N 1020 -760 1020 -745 {}
N 1020 -745 1020 -730 {}
N 980 -790 960 -790 {}
N 960 -790 960 -760 {}
N 960 -760 960 -700 {}
N 960 -700 980 -700 {}
N 1020 -790 1020 -820 {}
N 1020 -700 1020 -670 {}
N 1020 -745 1160 -745 {}
N 1380 -840 1380 -900 {}
N 1380 -780 1380 -760 {}
N 1380 -810 1380 -840 {}
N 1600 -840 1600 -900 {}
N 1600 -780 1600 -760 {}
N 1600 -810 1600 -840 {}
N 1820 -840 1820 -900 {}
N 1820 -780 1820 -760 {}
N 1820 -810 1820 -840 {}
N 1380 -760 1600 -760 {}
N 1600 -760 1820 -760 {}
N 1380 -760 1380 -730 {}
N 1380 -670 1380 -655 {}
N 1380 -655 1380 -640 {}
N 1380 -580 1380 -565 {}
N 1380 -565 1380 -550 {}
N 1380 -520 1380 -490 {}
N 1380 -490 1380 -360 {}
N 1820 -760 1980 -760 {}
N 2040 -820 2040 -900 {}
N 2040 -670 2040 -360 {}
N 2040 -760 2040 -745 {}
N 2040 -745 2040 -730 {}
N 2000 -790 1980 -790 {}
N 1980 -790 1980 -760 {}
N 1980 -760 1980 -700 {}
N 1980 -700 2000 -700 {}
N 2040 -790 2040 -820 {}
N 2040 -700 2040 -670 {}
N 2040 -745 2180 -745 {}
N 2400 -840 2400 -900 {}
N 2400 -780 2400 -760 {}
N 2400 -810 2400 -840 {}
N 2620 -840 2620 -900 {}
N 2620 -780 2620 -760 {}
N 2620 -810 2620 -840 {}
N 2400 -760 2620 -760 {}
N 2400 -760 2400 -730 {}
N 2400 -670 2400 -655 {}
N 2400 -655 2400 -640 {}
N 2400 -610 2400 -580 {}
N 2400 -580 2400 -360 {}
N 2620 -760 2780 -760 {}
N 2840 -820 2840 -900 {}
N 2840 -670 2840 -360 {}
N 2840 -760 2840 -745 {}
N 2840 -745 2840 -730 {}
N 2800 -790 2780 -790 {}
N 2780 -790 2780 -760 {}
N 2780 -760 2780 -700 {}
N 2780 -700 2800 -700 {}
N 2840 -790 2840 -820 {}
N 2840 -700 2840 -670 {}
N 2840 -745 2980 -745 {}
N 360 -200 360 -260 {}
N 360 -140 360 -120 {}
N 360 -170 360 -200 {}
N 580 -200 580 -260 {}
N 580 -140 580 -120 {}
N 580 -170 580 -200 {}
N 800 -200 800 -260 {}
N 800 -140 800 -120 {}
N 800 -170 800 -200 {}
N 1020 -200 1020 -260 {}
N 1020 -140 1020 -120 {}
N 1020 -170 1020 -200 {}
N 360 -120 580 -120 {}
N 580 -120 800 -120 {}
N 800 -120 1020 -120 {}
N 360 -120 360 -90 {}
N 360 -30 360 -15 {}
N 360 -15 360 0 {}
N 360 60 360 75 {}
N 360 75 360 90 {}
N 360 150 360 165 {}
N 360 165 360 180 {}
N 360 210 360 240 {}
N 360 240 360 300 {}
N -300 -60 320 -60 {}
N -300 30 320 30 {}
N -300 120 320 120 {}
N -300 210 320 210 {}
N 1020 -120 1120 -120 {}
N 1120 -120 1120 -50 {}
N 1120 -50 1180 -50 {}
N 1220 -200 1220 -260 {}
N 1460 -200 1460 -260 {}
N 1220 90 1220 300 {}
N 1220 -140 1220 -110 {}
N 1220 -110 1220 -80 {}
N 1460 -140 1460 -110 {}
N 1460 -110 1460 -80 {}
N 1220 -110 1460 -110 {}
N 1460 -110 1640 -110 {}
N 1220 -20 1220 5 {}
N 1220 5 1220 30 {}
N 1220 5 1460 5 {}
N 1460 5 1460 -20 {}
N 1220 -170 1220 -200 {}
N 1220 60 1220 90 {}
N 1460 -170 1460 -200 {}
N 1700 -200 1700 -260 {}
N 1700 -20 1700 300 {}
N 1700 -140 1700 -110 {}
N 1700 -110 1700 -80 {}
N 1660 -170 1640 -170 {}
N 1640 -170 1640 -110 {}
N 1640 -110 1640 -50 {}
N 1640 -50 1660 -50 {}
N 1700 -110 1800 -110 {}
N 1700 -170 1700 -200 {}
N 1700 -50 1700 -20 {}
N 3200 -780 3300 -780 {}
N 3200 -720 3300 -720 {}
N 3200 -660 3300 -660 {}
N 3200 -110 3300 -110 {}
T {min select decode} 70 -660 0 0 0.2 0.2 {}
T {pd closes the pair once it has
fired} 440 -500 0 0 0.2 0.2 {}
T {min, an off wide device leaks at
ff_hot} 1070 -640 0 0 0.2 0.2 {}
T {data gates armed while se is high
and pd has not fallen} 2460 -580 0 0 0.2 0.2 {}
T {drives the two data-gate precharge
devices and wire} 2890 -640 0 0 0.2 0.2 {}
T {nand pull-up} 400 -245 0 0 0.2 0.2 {}
T {min stack, falling edge is the
reset} 440 60 0 0 0.2 0.2 {}
T {precharge, the keeper is released
with the evaluation foot} 1250 -250 0 0 0.2 0.2 {}
T {pulls pd and its 19 fF of drawn
wire low before se falls} 1310 40 0 0 0.2 0.2 {}
T {weak keeper high, loses to
evaluation} 1520 -250 0 0 0.2 0.2 {}
T {keeper on the evaluation foot, so
se falling releases it and pd
rises with no fight} 1520 0 0 0 0.2 0.2 {}
