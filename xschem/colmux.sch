v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -355 0 0 {name=p3 lab=csel}
C {iopin.sym} -300 0 0 0 {name=p4 lab=bl}
C {iopin.sym} -300 360 0 0 {name=p5 lab=blb}
C {iopin.sym} 800 0 0 1 {name=p6 lab=dl}
C {iopin.sym} 800 360 0 1 {name=p7 lab=dlb}
C {sky130_fd_pr/pfet_01v8.sym} 0 -410 0 0 {name=Mcsel_invert_p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mcsel_invert_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 110 3 0 {name=Mpass_n_bl L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -110 3 1 {name=Mpass_p_bl L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 470 3 0 {name=Mpass_n_blb L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 3 1 {name=Mpass_p_blb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -355 0 1 {name=l1 lab=csel_b}
C {lab_pin.sym} 400 -50 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 400 50 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 400 -130 0 0 {name=l4 lab=csel_b}
C {lab_pin.sym} 400 130 0 0 {name=l5 lab=csel}
C {lab_pin.sym} 400 310 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 400 410 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 400 230 0 0 {name=l8 lab=csel_b}
C {lab_pin.sym} 400 490 0 0 {name=l9 lab=csel}
N -300 -500 160 -500 {}
N -300 -200 160 -200 {}
N 20 -440 20 -500 {}
N 20 -270 20 -200 {}
N 20 -380 20 -355 {}
N 20 -355 20 -330 {}
N -20 -410 -40 -410 {}
N -40 -410 -40 -355 {}
N -40 -355 -40 -300 {}
N -40 -300 -20 -300 {}
N -300 -355 -40 -355 {}
N 20 -355 160 -355 {}
N 20 -410 20 -440 {}
N 20 -300 20 -270 {}
N 370 -90 330 -90 {}
N 330 -90 330 0 {}
N 330 0 330 90 {}
N 330 90 370 90 {}
N 430 -90 470 -90 {}
N 470 -90 470 0 {}
N 470 0 470 90 {}
N 470 90 430 90 {}
N -300 0 330 0 {}
N 470 0 800 0 {}
N 400 -90 400 -50 {}
N 400 90 400 50 {}
N 370 270 330 270 {}
N 330 270 330 360 {}
N 330 360 330 450 {}
N 330 450 370 450 {}
N 430 270 470 270 {}
N 470 270 470 360 {}
N 470 360 470 450 {}
N 470 450 430 450 {}
N -300 360 330 360 {}
N 470 360 800 360 {}
N 400 270 400 310 {}
N 400 450 400 410 {}
T {min, drives two pass gates} 120 -460 0 0 0.2 0.2 {}
T {passes the read split near vdd,
where the nfet is off} 500 -160 0 0 0.2 0.2 {}
T {carries the write low, kept small
for dl load} 500 140 0 0 0.2 0.2 {}
T {same as the bl side} 500 200 0 0 0.2 0.2 {}
T {same as the bl side} 500 500 0 0 0.2 0.2 {}
