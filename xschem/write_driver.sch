v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 0 0 0 {name=p2 lab=vss}
C {ipin.sym} -360 60 0 0 {name=p3 lab=pre_b}
C {ipin.sym} -360 120 0 0 {name=p4 lab=wdrv}
C {ipin.sym} -360 180 0 0 {name=p5 lab=din}
C {iopin.sym} 2620 1320 0 1 {name=p6 lab=dl}
C {iopin.sym} 2620 200 0 1 {name=p7 lab=dlb}
C {sky130_fd_pr/pfet_01v8.sym} 220 130 0 0 {name=Mprecharge_dl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 130 0 0 {name=Mprecharge_dlb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 130 0 0 {name=Mequalize L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 790 0 0 {name=Mdin_invert_p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 930 0 0 {name=Mdin_invert_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 790 0 0 {name=Mwdrv_invert_p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 930 0 0 {name=Mwdrv_invert_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 650 0 0 {name=Mheader L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 790 0 0 {name=Mlatch_dl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2140 790 0 0 {name=Mlatch_dlb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 930 0 0 {name=Mpull_dl_enable L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1070 0 0 {name=Mpull_dl_data L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 930 0 0 {name=Mpull_dlb_enable L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 1070 0 0 {name=Mpull_dlb_data L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 130 0 0 {name=l1 lab=pre_b}
C {lab_pin.sym} 640 200 0 1 {name=l2 lab=dl}
C {lab_pin.sym} 840 130 0 0 {name=l3 lab=pre_b}
C {lab_pin.sym} 1280 200 0 1 {name=l4 lab=dlb}
C {lab_pin.sym} 1520 130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 1520 60 0 0 {name=l6 lab=dl}
C {lab_pin.sym} 1480 130 0 0 {name=l7 lab=pre_b}
C {lab_pin.sym} 40 0 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 170 860 0 0 {name=l9 lab=din}
C {lab_pin.sym} 640 860 0 1 {name=l10 lab=din_b}
C {lab_pin.sym} 810 860 0 0 {name=l11 lab=wdrv}
C {lab_pin.sym} 1280 860 0 1 {name=l12 lab=wdrv_b}
C {lab_pin.sym} 1520 720 0 1 {name=l13 lab=latch_supply}
C {lab_pin.sym} 1520 790 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1520 930 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=l16 lab=pull_dl}
C {lab_pin.sym} 1480 650 0 0 {name=l17 lab=wdrv_b}
C {lab_pin.sym} 1480 790 0 0 {name=l18 lab=dlb}
C {lab_pin.sym} 1480 930 0 0 {name=l19 lab=wdrv}
C {lab_pin.sym} 1480 1070 0 0 {name=l20 lab=din_b}
C {lab_pin.sym} 1920 860 0 1 {name=l21 lab=dl}
C {lab_pin.sym} 2160 790 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 2160 720 0 0 {name=l23 lab=latch_supply}
C {lab_pin.sym} 2160 930 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2160 1000 0 1 {name=l25 lab=pull_dlb}
C {lab_pin.sym} 2120 790 0 0 {name=l26 lab=dl}
C {lab_pin.sym} 2120 930 0 0 {name=l27 lab=wdrv}
C {lab_pin.sym} 2120 1070 0 0 {name=l28 lab=din}
C {lab_pin.sym} 2560 860 0 1 {name=l29 lab=dlb}
C {lab_pin.sym} 40 520 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 40 1200 0 0 {name=l31 lab=vss}
C {lab_pin.sym} -280 -60 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -280 0 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -280 60 0 1 {name=l34 lab=pre_b}
C {lab_pin.sym} -280 120 0 1 {name=l35 lab=wdrv}
C {lab_pin.sym} -280 180 0 1 {name=l36 lab=din}
C {lab_pin.sym} 2540 1320 0 0 {name=l37 lab=dl}
N 240 60 240 100 {}
N 240 160 240 200 {}
N 240 130 240 100 {}
N 240 60 240 0 {}
N 240 200 640 200 {}
N 880 60 880 100 {}
N 880 160 880 200 {}
N 880 130 880 100 {}
N 880 60 880 0 {}
N 880 200 1280 200 {}
N 1520 60 1520 100 {}
N 1520 160 1520 200 {}
N 1520 200 2620 200 {}
N 40 0 1240 0 {}
N 240 720 240 760 {}
N 240 820 240 860 {}
N 240 790 240 760 {}
N 240 720 240 520 {}
N 240 860 240 900 {}
N 240 960 240 1000 {}
N 240 930 240 960 {}
N 240 1000 240 1200 {}
N 200 790 170 790 {}
N 200 930 170 930 {}
N 170 790 170 860 {}
N 170 860 170 930 {}
N 240 860 640 860 {}
N 880 720 880 760 {}
N 880 820 880 860 {}
N 880 790 880 760 {}
N 880 720 880 520 {}
N 880 860 880 900 {}
N 880 960 880 1000 {}
N 880 930 880 960 {}
N 880 1000 880 1200 {}
N 840 790 810 790 {}
N 840 930 810 930 {}
N 810 790 810 860 {}
N 810 860 810 930 {}
N 880 860 1280 860 {}
N 1520 580 1520 620 {}
N 1520 680 1520 720 {}
N 1520 650 1520 620 {}
N 1520 720 1520 760 {}
N 1520 820 1520 860 {}
N 1520 580 1520 520 {}
N 1520 860 1520 900 {}
N 1520 960 1520 1000 {}
N 1520 1000 1520 1040 {}
N 1520 1100 1520 1140 {}
N 1520 1070 1520 1100 {}
N 1520 1140 1520 1200 {}
N 1520 860 1920 860 {}
N 2160 720 2160 760 {}
N 2160 820 2160 860 {}
N 2160 860 2160 900 {}
N 2160 960 2160 1000 {}
N 2160 1000 2160 1040 {}
N 2160 1100 2160 1140 {}
N 2160 1070 2160 1100 {}
N 2160 1140 2160 1200 {}
N 2160 860 2560 860 {}
N 40 520 1880 520 {}
N 40 1200 2520 1200 {}
N -360 -60 -280 -60 {}
N -360 0 -280 0 {}
N -360 60 -280 60 {}
N -360 120 -280 120 {}
N -360 180 -280 180 {}
N 2540 1320 2620 1320 {}
T {dl precharge} 40 -70 0 0 0.3 0.3 {}
T {restores 25 fF of data line
well within the low phase} 350 112 0 0 0.2 0.2 {}
T {dlb precharge} 680 -70 0 0 0.3 0.3 {}
T {same as the dl side} 990 119 0 0 0.2 0.2 {}
T {equalizer} 1320 -70 0 0 0.3 0.3 {}
T {min width, only evens out the
last few mV} 1630 112 0 0 0.2 0.2 {}
T {din inverter} 40 450 0 0 0.3 0.3 {}
T {min inverter} 350 779 0 0 0.2 0.2 {}
T {min inverter} 350 919 0 0 0.2 0.2 {}
T {wdrv inverter} 680 450 0 0 0.3 0.3 {}
T {same as the din inverter} 990 779 0 0 0.2 0.2 {}
T {same as the din inverter} 990 919 0 0 0.2 0.2 {}
T {dl pull and keeper} 1320 450 0 0 0.3 0.3 {}
T {feeds both latch devices} 1630 639 0 0 0.2 0.2 {}
T {min, only holds the high line} 1630 779 0 0 0.2 0.2 {}
T {two in series pull the far
cell at fs_cold} 1630 912 0 0 0.2 0.2 {}
T {same as the enable device} 1630 1059 0 0 0.2 0.2 {}
T {dlb pull and keeper} 1960 450 0 0 0.3 0.3 {}
T {same as the dl side} 2270 779 0 0 0.2 0.2 {}
T {same as the dl side} 2270 919 0 0 0.2 0.2 {}
T {same as the dl side} 2270 1059 0 0 0.2 0.2 {}
