v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 380 0 0 {name=p2 lab=vss}
C {ipin.sym} -440 70 0 0 {name=p3 lab=csel}
C {iopin.sym} -440 -110 0 0 {name=p4 lab=bl}
C {iopin.sym} -440 170 0 0 {name=p5 lab=blb}
C {iopin.sym} 520 -110 0 1 {name=p6 lab=dl}
C {iopin.sym} 520 170 0 1 {name=p7 lab=dlb}
C {sky130_fd_pr/pfet_01v8.sym} -240 20 0 0 {name=Mcsel_invert_p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 120 0 0 {name=Mcsel_invert_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 3 0 {name=Mpass_n_bl L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 3 1 {name=Mpass_p_bl L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 3 0 {name=Mpass_n_blb L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 3 1 {name=Mpass_p_blb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 70 0 1 {name=l1 lab=csel_b}
C {lab_pin.sym} -220 20 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -220 120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 200 -180 0 0 {name=l4 lab=csel_b}
C {lab_pin.sym} 200 -40 0 0 {name=l5 lab=csel}
C {lab_pin.sym} 200 -140 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 200 -80 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 200 100 0 0 {name=l8 lab=csel_b}
C {lab_pin.sym} 200 240 0 0 {name=l9 lab=csel}
C {lab_pin.sym} 200 140 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 200 200 0 1 {name=l11 lab=vss}
N -440 -300 520 -300 {}
N -440 380 520 380 {}
N -220 -10 -220 -300 {}
N -220 150 -220 380 {}
N -220 50 -220 70 {}
N -220 70 -220 90 {}
N -260 20 -260 70 {}
N -260 70 -260 120 {}
N -440 70 -260 70 {}
N -220 70 -160 70 {}
N 170 -140 170 -110 {}
N 170 -110 170 -80 {}
N 230 -140 230 -110 {}
N 230 -110 230 -80 {}
N -440 -110 170 -110 {}
N 230 -110 520 -110 {}
N 170 140 170 170 {}
N 170 170 170 200 {}
N 230 140 230 170 {}
N 230 170 230 200 {}
N -440 170 170 170 {}
N 230 170 520 170 {}
T {min, drives two pass gates} -170 0 0 0 0.2 0.2 {}
T {passes the read split near vdd,
where the nfet is off} 260 -200 0 0 0.2 0.2 {}
T {carries the write low, kept small
for dl load} 260 -60 0 0 0.2 0.2 {}
T {same as the bl side} 260 80 0 0 0.2 0.2 {}
T {same as the bl side} 260 220 0 0 0.2 0.2 {}
