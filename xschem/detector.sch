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
C {opin.sym} 2400 -780 0 0 {name=p9 lab=up_en}
C {opin.sym} 2400 -720 0 0 {name=p10 lab=lo_en}
C {opin.sym} 2400 -660 0 0 {name=p11 lab=arm}
C {opin.sym} 2400 -110 0 0 {name=p12 lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -790 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -700 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -610 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -520 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -810 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -810 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 -810 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 -700 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -790 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -700 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -610 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -520 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -810 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -810 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -810 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -700 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -790 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -700 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -610 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -810 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -810 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -700 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -790 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -170 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -170 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 -170 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -170 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 30 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 210 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -170 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -50 0 0 {name=M32 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=M33 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -50 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -170 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -50 0 1 {name=M36 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -170 0 1 {name=M37 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 -360 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -300 -260 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -200 -820 0 1 {name=l3 lab=se}
C {lab_pin.sym} 20 -790 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -700 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 120 -745 0 1 {name=l6 lab=vhl_selb}
C {lab_pin.sym} 280 -810 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 320 -810 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 420 -810 0 0 {name=l9 lab=se}
C {lab_pin.sym} 460 -810 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 560 -810 0 0 {name=l11 lab=vhl_sel}
C {lab_pin.sym} 600 -810 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 280 -700 0 0 {name=l13 lab=se}
C {lab_pin.sym} 320 -700 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 320 -655 0 1 {name=l15 lab=up_s}
C {lab_pin.sym} 280 -610 0 0 {name=l16 lab=vhl_sel}
C {lab_pin.sym} 320 -610 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 320 -565 0 1 {name=l18 lab=up_t}
C {lab_pin.sym} 280 -520 0 0 {name=l19 lab=pd}
C {lab_pin.sym} 320 -520 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 740 -790 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 740 -700 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 880 -745 0 1 {name=l23 lab=up_en}
C {lab_pin.sym} 320 -760 0 0 {name=l24 lab=up_enb}
C {lab_pin.sym} 980 -810 0 0 {name=l25 lab=pd}
C {lab_pin.sym} 1020 -810 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1120 -810 0 0 {name=l27 lab=se}
C {lab_pin.sym} 1160 -810 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1260 -810 0 0 {name=l29 lab=vhl_selb}
C {lab_pin.sym} 1300 -810 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 980 -700 0 0 {name=l31 lab=se}
C {lab_pin.sym} 1020 -700 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1020 -655 0 1 {name=l33 lab=lo_s}
C {lab_pin.sym} 980 -610 0 0 {name=l34 lab=vhl_selb}
C {lab_pin.sym} 1020 -610 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1020 -565 0 1 {name=l36 lab=lo_t}
C {lab_pin.sym} 980 -520 0 0 {name=l37 lab=pd}
C {lab_pin.sym} 1020 -520 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1440 -790 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1440 -700 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1580 -745 0 1 {name=l41 lab=lo_en}
C {lab_pin.sym} 1020 -760 0 0 {name=l42 lab=lo_enb}
C {lab_pin.sym} 1700 -810 0 0 {name=l43 lab=se}
C {lab_pin.sym} 1740 -810 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1840 -810 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 1880 -810 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1700 -700 0 0 {name=l47 lab=se}
C {lab_pin.sym} 1740 -700 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1740 -655 0 1 {name=l49 lab=arm_s}
C {lab_pin.sym} 1700 -610 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 1740 -610 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2040 -790 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 2040 -700 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 2180 -745 0 1 {name=l54 lab=arm}
C {lab_pin.sym} 1740 -760 0 0 {name=l55 lab=arm_b}
C {lab_pin.sym} 280 -170 0 0 {name=l56 lab=up_out}
C {lab_pin.sym} 320 -170 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 420 -170 0 0 {name=l58 lab=up_outb}
C {lab_pin.sym} 460 -170 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 560 -170 0 0 {name=l60 lab=lo_out}
C {lab_pin.sym} 600 -170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 700 -170 0 0 {name=l62 lab=lo_outb}
C {lab_pin.sym} 740 -170 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 280 -60 0 0 {name=l64 lab=up_out}
C {lab_pin.sym} 320 -60 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 320 -15 0 1 {name=l66 lab=n1}
C {lab_pin.sym} 280 30 0 0 {name=l67 lab=up_outb}
C {lab_pin.sym} 320 30 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 320 75 0 1 {name=l69 lab=n2}
C {lab_pin.sym} 280 120 0 0 {name=l70 lab=lo_out}
C {lab_pin.sym} 320 120 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 320 165 0 1 {name=l72 lab=n3}
C {lab_pin.sym} 280 210 0 0 {name=l73 lab=lo_outb}
C {lab_pin.sym} 320 210 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 320 -120 0 0 {name=l75 lab=fire}
C {lab_pin.sym} 920 5 0 0 {name=l76 lab=eval}
C {lab_pin.sym} 880 -170 0 0 {name=l77 lab=se}
C {lab_pin.sym} 880 60 0 0 {name=l78 lab=se}
C {lab_pin.sym} 1120 -170 0 1 {name=l79 lab=pd_b}
C {lab_pin.sym} 1120 -50 0 1 {name=l80 lab=pd_b}
C {lab_pin.sym} 920 -170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 920 -50 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 920 60 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1080 -170 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1080 -50 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1400 -110 0 1 {name=l86 lab=pd_b}
C {lab_pin.sym} 1180 -110 0 1 {name=l87 lab=pd}
C {lab_pin.sym} 1320 -170 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1320 -50 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2300 -780 0 0 {name=l90 lab=up_en}
C {lab_pin.sym} 2300 -720 0 0 {name=l91 lab=lo_en}
C {lab_pin.sym} 2300 -660 0 0 {name=l92 lab=arm}
C {lab_pin.sym} 2300 -110 0 0 {name=l93 lab=pd}
N -300 -900 2400 -900 {}
N -300 -360 2400 -360 {}
N -300 -260 1560 -260 {}
N -300 300 1560 300 {}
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
N 20 -745 120 -745 {}
N 320 -840 320 -900 {}
N 320 -780 320 -760 {}
N 460 -840 460 -900 {}
N 460 -780 460 -760 {}
N 600 -840 600 -900 {}
N 600 -780 600 -760 {}
N 320 -760 460 -760 {}
N 460 -760 600 -760 {}
N 320 -760 320 -730 {}
N 320 -670 320 -655 {}
N 320 -655 320 -640 {}
N 320 -580 320 -565 {}
N 320 -565 320 -550 {}
N 320 -490 320 -360 {}
N 600 -760 680 -760 {}
N 740 -820 740 -900 {}
N 740 -670 740 -360 {}
N 740 -760 740 -745 {}
N 740 -745 740 -730 {}
N 700 -790 680 -790 {}
N 680 -790 680 -760 {}
N 680 -760 680 -700 {}
N 680 -700 700 -700 {}
N 740 -745 880 -745 {}
N 1020 -840 1020 -900 {}
N 1020 -780 1020 -760 {}
N 1160 -840 1160 -900 {}
N 1160 -780 1160 -760 {}
N 1300 -840 1300 -900 {}
N 1300 -780 1300 -760 {}
N 1020 -760 1160 -760 {}
N 1160 -760 1300 -760 {}
N 1020 -760 1020 -730 {}
N 1020 -670 1020 -655 {}
N 1020 -655 1020 -640 {}
N 1020 -580 1020 -565 {}
N 1020 -565 1020 -550 {}
N 1020 -490 1020 -360 {}
N 1300 -760 1380 -760 {}
N 1440 -820 1440 -900 {}
N 1440 -670 1440 -360 {}
N 1440 -760 1440 -745 {}
N 1440 -745 1440 -730 {}
N 1400 -790 1380 -790 {}
N 1380 -790 1380 -760 {}
N 1380 -760 1380 -700 {}
N 1380 -700 1400 -700 {}
N 1440 -745 1580 -745 {}
N 1740 -840 1740 -900 {}
N 1740 -780 1740 -760 {}
N 1880 -840 1880 -900 {}
N 1880 -780 1880 -760 {}
N 1740 -760 1880 -760 {}
N 1740 -760 1740 -730 {}
N 1740 -670 1740 -655 {}
N 1740 -655 1740 -640 {}
N 1740 -580 1740 -360 {}
N 1880 -760 1980 -760 {}
N 2040 -820 2040 -900 {}
N 2040 -670 2040 -360 {}
N 2040 -760 2040 -745 {}
N 2040 -745 2040 -730 {}
N 2000 -790 1980 -790 {}
N 1980 -790 1980 -760 {}
N 1980 -760 1980 -700 {}
N 1980 -700 2000 -700 {}
N 2040 -745 2180 -745 {}
N 320 -200 320 -260 {}
N 320 -140 320 -120 {}
N 460 -200 460 -260 {}
N 460 -140 460 -120 {}
N 600 -200 600 -260 {}
N 600 -140 600 -120 {}
N 740 -200 740 -260 {}
N 740 -140 740 -120 {}
N 320 -120 460 -120 {}
N 460 -120 600 -120 {}
N 600 -120 740 -120 {}
N 320 -120 320 -90 {}
N 320 -30 320 -15 {}
N 320 -15 320 0 {}
N 320 60 320 75 {}
N 320 75 320 90 {}
N 320 150 320 165 {}
N 320 165 320 180 {}
N 320 240 320 300 {}
N -300 -60 280 -60 {}
N -300 30 280 30 {}
N -300 120 280 120 {}
N -300 210 280 210 {}
N 740 -120 820 -120 {}
N 820 -120 820 -50 {}
N 820 -50 880 -50 {}
N 920 -200 920 -260 {}
N 1080 -200 1080 -260 {}
N 920 90 920 300 {}
N 920 -140 920 -110 {}
N 920 -110 920 -80 {}
N 1080 -140 1080 -110 {}
N 1080 -110 1080 -80 {}
N 920 -110 1080 -110 {}
N 1080 -110 1260 -110 {}
N 920 -20 920 5 {}
N 920 5 920 30 {}
N 920 5 1080 5 {}
N 1080 5 1080 -20 {}
N 1320 -200 1320 -260 {}
N 1320 -20 1320 300 {}
N 1320 -140 1320 -110 {}
N 1320 -110 1320 -80 {}
N 1280 -170 1260 -170 {}
N 1260 -170 1260 -110 {}
N 1260 -110 1260 -50 {}
N 1260 -50 1280 -50 {}
N 1320 -110 1400 -110 {}
N 2300 -780 2400 -780 {}
N 2300 -720 2400 -720 {}
N 2300 -660 2400 -660 {}
N 2300 -110 2400 -110 {}
T {min select decode} 60 -640 0 0 0.2 0.2 {}
T {pd closes the pair once it has
fired} 360 -500 0 0 0.2 0.2 {}
T {min, an off wide device leaks at
ff_hot} 770 -640 0 0 0.2 0.2 {}
T {data gates armed while se is high
and pd has not fallen} 1780 -560 0 0 0.2 0.2 {}
T {drives the two data-gate precharge
devices and wire} 2070 -640 0 0 0.2 0.2 {}
T {nand pull-up} 470 -100 0 0 0.2 0.2 {}
T {min stack, falling edge is the
reset} 360 50 0 0 0.2 0.2 {}
T {precharge, the keeper is released
with the evaluation foot} 960 -230 0 0 0.2 0.2 {}
T {pulls pd and its 19 fF of drawn
wire low before se falls} 960 -60 0 0 0.2 0.2 {}
T {weak keeper high, loses to
evaluation} 1160 -230 0 0 0.2 0.2 {}
T {keeper on the evaluation foot, so
se falling releases it and pd
rises with no fight} 1160 -70 0 0 0.2 0.2 {}
