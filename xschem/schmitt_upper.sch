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
C {opin.sym} 1200 -190 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -250 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -30 0 0 {name=M4 L=1.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 -250 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 -160 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 -70 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 20 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 -175 2 1 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -55 2 1 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 -250 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -250 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 -130 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 -40 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -75 0 1 {name=l1 lab=y}
C {lab_pin.sym} 220 -250 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 260 -190 0 1 {name=l5 lab=x}
C {lab_pin.sym} 600 -145 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 600 -85 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 480 -160 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 480 -70 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 600 -175 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 600 -55 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 480 -205 0 0 {name=l12 lab=p_mid}
C {lab_pin.sym} 480 -25 0 0 {name=l13 lab=n_mid}
C {lab_pin.sym} 860 -85 0 1 {name=l14 lab=stack}
C {lab_pin.sym} 640 -115 0 1 {name=l15 lab=x_b}
C {lab_pin.sym} 1040 -250 0 0 {name=l16 lab=en}
C {lab_pin.sym} 820 -40 0 0 {name=l17 lab=en}
C {lab_pin.sym} 860 -130 0 1 {name=l18 lab=vss}
N -300 -340 1200 -340 {}
N -300 120 1200 120 {}
N 20 -280 20 -340 {}
N 260 -280 260 -340 {}
N 20 -220 20 -190 {}
N 20 -190 20 -150 {}
N 260 -220 260 -190 {}
N 20 -190 260 -190 {}
N 20 -90 20 -75 {}
N 20 -75 20 -60 {}
N 20 0 20 40 {}
N 20 40 -300 40 {}
N -300 -250 -20 -250 {}
N -300 -120 -20 -120 {}
N -300 -30 -20 -30 {}
N 20 -250 20 -280 {}
N 260 -250 260 -280 {}
N 480 -280 480 -340 {}
N 480 -220 480 -205 {}
N 480 -205 480 -190 {}
N 480 -130 480 -115 {}
N 480 -115 480 -100 {}
N 480 -40 480 -25 {}
N 480 -25 480 -10 {}
N 480 50 480 120 {}
N 260 -190 420 -190 {}
N 440 -250 420 -250 {}
N 420 -250 420 -190 {}
N 420 -190 420 -160 {}
N 420 -160 420 -70 {}
N 420 -70 420 20 {}
N 420 20 440 20 {}
N 420 -160 440 -160 {}
N 420 -70 440 -70 {}
N 480 -205 600 -205 {}
N 480 -25 600 -25 {}
N 480 -115 540 -115 {}
N 560 -175 540 -175 {}
N 540 -175 540 -115 {}
N 540 -115 540 -55 {}
N 540 -55 560 -55 {}
N 480 -250 480 -280 {}
N 480 20 480 50 {}
N 860 -280 860 -340 {}
N 1080 -280 1080 -340 {}
N 860 -220 860 -190 {}
N 860 -190 860 -160 {}
N 1080 -220 1080 -190 {}
N 860 -190 1080 -190 {}
N 1080 -190 1200 -190 {}
N 860 -100 860 -85 {}
N 860 -85 860 -70 {}
N 860 -10 860 120 {}
N 540 -115 800 -115 {}
N 820 -250 800 -250 {}
N 800 -250 800 -130 {}
N 800 -130 800 -115 {}
N 800 -130 820 -130 {}
N 860 -250 860 -280 {}
N 1080 -250 1080 -280 {}
N 860 -40 860 -10 {}
T {copy of the half's mirror, a fixed
share of its tail current} -260 -300 0 0 0.2 0.2 {}
T {holds x high while disabled} 290 -300 0 0 0.2 0.2 {}
T {opens the unselected pair} 90 -150 0 0 0.2 0.2 {}
T {replica of the pair device at
higher density, trips well below
the floor} 90 -20 0 0 0.2 0.2 {}
T {wide pull-up keeps the falling
trip high} 510 -300 0 0 0.2 0.2 {}
T {feedback pair sets the hysteresis} 700 -150 0 0 0.2 0.2 {}
T {nand of x_b and en, min, feeds one
detector input} 1110 -300 0 0 0.2 0.2 {}
