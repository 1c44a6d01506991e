v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=pre_b}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=wdrv}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=din}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=dl}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=dlb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mprecharge_dl L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=dl}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=pre_b}
T {restores 25 fF of data line per low phase} 90 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=Mprecharge_dlb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=dlb}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=pre_b}
T {same as the dl side} 590 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mequalize L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=dl}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=dlb}
C {lab_pin.sym} 980 0 0 0 {name=l12 lab=pre_b}
T {min width, only evens out the last few mV} 1090 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mdin_invert_p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=din_b}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=din}
T {min inverter} 90 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mdin_invert_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=din_b}
C {lab_pin.sym} 20 400 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=din}
T {min inverter} 90 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=Mwdrv_invert_p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 520 300 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 520 330 0 1 {name=l23 lab=wdrv_b}
C {lab_pin.sym} 480 300 0 0 {name=l24 lab=wdrv}
T {same as the din inverter} 590 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=Mwdrv_invert_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l25 lab=wdrv_b}
C {lab_pin.sym} 520 400 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 520 430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 480 400 0 0 {name=l28 lab=wdrv}
T {same as the din inverter} 590 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=Mheader L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 20 730 0 1 {name=l31 lab=latch_supply}
C {lab_pin.sym} -20 700 0 0 {name=l32 lab=wdrv_b}
T {feeds both latch devices} 90 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=Mlatch_dl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l33 lab=latch_supply}
C {lab_pin.sym} 20 900 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l35 lab=dl}
C {lab_pin.sym} -20 900 0 0 {name=l36 lab=dlb}
T {min, only holds the high line} 90 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=Mlatch_dlb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l37 lab=latch_supply}
C {lab_pin.sym} 520 900 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 520 930 0 1 {name=l39 lab=dlb}
C {lab_pin.sym} 480 900 0 0 {name=l40 lab=dl}
T {same as the dl side} 590 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mpull_dl_enable L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l41 lab=dl}
C {lab_pin.sym} 20 1200 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 20 1230 0 1 {name=l43 lab=pull_dl}
C {lab_pin.sym} -20 1200 0 0 {name=l44 lab=wdrv}
T {two in series pull the far cell at fs_cold} 90 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mpull_dl_data L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l45 lab=pull_dl}
C {lab_pin.sym} 20 1300 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 20 1330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l48 lab=din_b}
T {same as the enable device} 90 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=Mpull_dlb_enable L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l49 lab=dlb}
C {lab_pin.sym} 520 1200 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 520 1230 0 1 {name=l51 lab=pull_dlb}
C {lab_pin.sym} 480 1200 0 0 {name=l52 lab=wdrv}
T {same as the dl side} 590 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1300 0 0 {name=Mpull_dlb_data L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=l53 lab=pull_dlb}
C {lab_pin.sym} 520 1300 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 520 1330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 480 1300 0 0 {name=l56 lab=din}
T {same as the dl side} 590 1280 0 0 0.2 0.2 {}
