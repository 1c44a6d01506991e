v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -360 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -360 0 0 0 {name=p2 lab=vss}
C {iopin.sym} 5820 200 0 1 {name=p3 lab=wl}
C {sky130_fd_pr/nfet_01v8.sym} 220 270 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 270 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 270 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 270 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 130 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3420 130 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4060 130 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4700 130 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 5360 270 0 0 {name=C1 m=1 value='6.4f*wire_scale'}
C {lab_pin.sym} 200 270 0 0 {name=l1 lab=wl}
C {lab_pin.sym} 840 270 0 0 {name=l2 lab=wl}
C {lab_pin.sym} 1480 270 0 0 {name=l3 lab=wl}
C {lab_pin.sym} 2120 270 0 0 {name=l4 lab=wl}
C {lab_pin.sym} 2800 130 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 2760 130 0 0 {name=l6 lab=wl}
C {lab_pin.sym} 3440 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 3400 130 0 0 {name=l8 lab=wl}
C {lab_pin.sym} 4080 130 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 4040 130 0 0 {name=l10 lab=wl}
C {lab_pin.sym} 4720 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 4680 130 0 0 {name=l12 lab=wl}
C {lab_pin.sym} 2600 0 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 40 400 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 5160 400 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -280 -60 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -280 0 0 1 {name=l17 lab=vss}
N 240 200 240 240 {}
N 240 300 240 340 {}
N 240 240 280 240 {}
N 280 240 280 300 {}
N 280 300 240 300 {}
N 240 270 240 240 {}
N 240 340 240 400 {}
N 880 200 880 240 {}
N 880 300 880 340 {}
N 880 240 920 240 {}
N 920 240 920 300 {}
N 920 300 880 300 {}
N 880 270 880 240 {}
N 880 340 880 400 {}
N 1520 200 1520 240 {}
N 1520 300 1520 340 {}
N 1520 240 1560 240 {}
N 1560 240 1560 300 {}
N 1560 300 1520 300 {}
N 1520 270 1520 240 {}
N 1520 340 1520 400 {}
N 2160 200 2160 240 {}
N 2160 300 2160 340 {}
N 2160 240 2200 240 {}
N 2200 240 2200 300 {}
N 2200 300 2160 300 {}
N 2160 270 2160 240 {}
N 2160 340 2160 400 {}
N 2800 60 2800 100 {}
N 2800 160 2800 200 {}
N 2800 100 2840 100 {}
N 2840 100 2840 160 {}
N 2840 160 2800 160 {}
N 2800 60 2800 0 {}
N 3440 60 3440 100 {}
N 3440 160 3440 200 {}
N 3440 100 3480 100 {}
N 3480 100 3480 160 {}
N 3480 160 3440 160 {}
N 3440 60 3440 0 {}
N 4080 60 4080 100 {}
N 4080 160 4080 200 {}
N 4080 100 4120 100 {}
N 4120 100 4120 160 {}
N 4120 160 4080 160 {}
N 4080 60 4080 0 {}
N 4720 60 4720 100 {}
N 4720 160 4720 200 {}
N 4720 100 4760 100 {}
N 4760 100 4760 160 {}
N 4760 160 4720 160 {}
N 4720 60 4720 0 {}
N 5360 200 5360 240 {}
N 5360 300 5360 340 {}
N 5360 340 5360 400 {}
N 5360 200 5820 200 {}
N 2600 0 5080 0 {}
N 40 400 2520 400 {}
N 5160 400 5720 400 {}
N -360 -60 -280 -60 {}
N -360 0 -280 0 {}
T {0 side} 40 -70 0 0 0.3 0.3 {}
T {access device of the side that
holds 0: its channel forms as
in a real cell} 350 245 0 0 0.2 0.2 {}
T {same as M1} 990 259 0 0 0.2 0.2 {}
T {same as M1} 1630 259 0 0 0.2 0.2 {}
T {same as M1} 2270 259 0 0 0.2 0.2 {}
T {1 side} 2600 -70 0 0 0.3 0.3 {}
T {access device of the side that
holds 1: both ends at vdd as
on a precharged bitline} 2910 105 0 0 0.2 0.2 {}
T {same as M5} 3550 119 0 0 0.2 0.2 {}
T {same as M5} 4190 119 0 0 0.2 0.2 {}
T {same as M5} 4830 119 0 0 0.2 0.2 {}
T {wire estimate} 5160 -70 0 0 0.3 0.3 {}
T {64 um of local wordline, as a
real one} 5410 252 0 0 0.2 0.2 {}
T {the load of one local wordline, four cells. Half the devices have their channel formed
when wl rises, as the access devices on the 0 side of a real row do, so dwl falls with the
slowest real local wordline.} 0 580 0 0 0.2 0.2 {}
