v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tcl/schematic.tcl from xschem/devices/write_driver.txt, edit the table} -400 -480 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=pre_b}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=wdrv}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=din}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=dl}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=dlb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mprecharge_dl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=dl}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=pre_b}
T {restores 25 fF of data line well within the low phase} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mprecharge_dlb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=dlb}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=pre_b}
T {same as the dl side} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mequalize L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=dl}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=dlb}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=pre_b}
T {min width, only evens out the last few mV} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mdin_invert_p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=din_b}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=din}
T {min inverter} 940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mdin_invert_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=din_b}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=din}
T {min inverter} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mwdrv_invert_p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=wdrv_b}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=wdrv}
T {same as the din inverter} 1540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mwdrv_invert_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=wdrv_b}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=wdrv}
T {same as the din inverter} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=Mheader L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 320 230 0 1 {name=l30 lab=latch_supply}
C {lab_pin.sym} 320 200 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=wdrv_b}
T {feeds both latch devices} 340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=Mlatch_dl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=latch_supply}
C {lab_pin.sym} 620 230 0 1 {name=l34 lab=dl}
C {lab_pin.sym} 620 200 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l36 lab=dlb}
T {min, only holds the high line} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=Mlatch_dlb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=latch_supply}
C {lab_pin.sym} 920 230 0 1 {name=l38 lab=dlb}
C {lab_pin.sym} 920 200 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l40 lab=dl}
T {same as the dl side} 940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mpull_dl_enable L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l41 lab=dl}
C {lab_pin.sym} 1220 230 0 1 {name=l42 lab=pull_dl}
C {lab_pin.sym} 1220 200 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l44 lab=wdrv}
T {two in series pull the far cell at fs_cold} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=Mpull_dl_data L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l45 lab=pull_dl}
C {lab_pin.sym} 1520 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l48 lab=din_b}
T {same as the enable device} 1540 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mpull_dlb_enable L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=dlb}
C {lab_pin.sym} 20 430 0 1 {name=l50 lab=pull_dlb}
C {lab_pin.sym} 20 400 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l52 lab=wdrv}
T {same as the dl side} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Mpull_dlb_data L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l53 lab=pull_dlb}
C {lab_pin.sym} 320 430 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l56 lab=din}
T {same as the dl side} 340 350 0 0 0.2 0.2 {}
