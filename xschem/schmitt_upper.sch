v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=en}
C {ipin.sym} -300 40 0 0 {name=p4 lab=in}
C {ipin.sym} -300 -30 0 0 {name=p5 lab=ref}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=mirror}
C {opin.sym} 1000 -190 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 -250 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -30 0 0 {name=M4 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -250 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 -160 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 -70 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 20 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 -175 2 1 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 -55 2 1 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 -250 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 -250 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 -130 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 -40 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -75 0 1 {name=l1 lab=y}
C {lab_pin.sym} 140 -250 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -250 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 180 -250 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 180 -190 0 1 {name=l7 lab=x}
C {lab_pin.sym} 480 -145 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 480 -85 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 360 -250 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 360 -160 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 360 -70 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 360 20 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 480 -175 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 480 -55 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 360 -205 0 0 {name=l16 lab=p_mid}
C {lab_pin.sym} 360 -25 0 0 {name=l17 lab=n_mid}
C {lab_pin.sym} 700 -85 0 1 {name=l18 lab=stack}
C {lab_pin.sym} 420 -115 0 1 {name=l19 lab=x_b}
C {lab_pin.sym} 800 -250 0 0 {name=l20 lab=en}
C {lab_pin.sym} 660 -40 0 0 {name=l21 lab=en}
C {lab_pin.sym} 700 -250 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 840 -250 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 700 -130 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 700 -40 0 1 {name=l25 lab=vss}
N -300 -340 1000 -340 {}
N -300 120 1000 120 {}
N 20 -280 20 -340 {}
N 180 -280 180 -340 {}
N 20 -220 20 -190 {}
N 20 -190 20 -150 {}
N 180 -220 180 -190 {}
N 20 -190 180 -190 {}
N 20 -90 20 -75 {}
N 20 -75 20 -60 {}
N 20 0 20 40 {}
N 20 40 -300 40 {}
N -300 -250 -20 -250 {}
N -300 -120 -20 -120 {}
N -300 -30 -20 -30 {}
N 360 -280 360 -340 {}
N 360 -220 360 -205 {}
N 360 -205 360 -190 {}
N 360 -130 360 -115 {}
N 360 -115 360 -100 {}
N 360 -40 360 -25 {}
N 360 -25 360 -10 {}
N 360 50 360 120 {}
N 180 -190 300 -190 {}
N 320 -250 300 -250 {}
N 300 -250 300 -190 {}
N 300 -190 300 -160 {}
N 300 -160 300 -70 {}
N 300 -70 300 20 {}
N 300 20 320 20 {}
N 300 -160 320 -160 {}
N 300 -70 320 -70 {}
N 360 -205 480 -205 {}
N 360 -25 480 -25 {}
N 360 -115 420 -115 {}
N 440 -175 420 -175 {}
N 420 -175 420 -115 {}
N 420 -115 420 -55 {}
N 420 -55 440 -55 {}
N 700 -280 700 -340 {}
N 840 -280 840 -340 {}
N 700 -220 700 -190 {}
N 700 -190 700 -160 {}
N 840 -220 840 -190 {}
N 700 -190 840 -190 {}
N 840 -190 1000 -190 {}
N 700 -100 700 -85 {}
N 700 -85 700 -70 {}
N 700 -10 700 120 {}
N 420 -115 640 -115 {}
N 660 -250 640 -250 {}
N 640 -250 640 -130 {}
N 640 -130 640 -115 {}
N 640 -130 660 -130 {}
T {copy of the half's mirror, a fixed
share of its tail current} -260 -300 0 0 0.2 0.2 {}
T {holds x high while disabled} 200 -300 0 0 0.2 0.2 {}
T {opens the unselected pair} 60 -150 0 0 0.2 0.2 {}
T {replica of the pair device at
higher density, trips well below
the floor} 60 -20 0 0 0.2 0.2 {}
T {wide pull-up keeps the falling
trip high} 390 -290 0 0 0.2 0.2 {}
T {feedback pair sets the hysteresis} 530 -190 0 0 0.2 0.2 {}
T {nand of x_b and en, min, feeds one
detector input} 870 -300 0 0 0.2 0.2 {}
