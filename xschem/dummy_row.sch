v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tcl/schematic.tcl from xschem/devices/dummy_row.txt, edit the table} -400 -480 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=wl}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=wl}
T {access device of the side that holds 0: its channel forms as in a real cell} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=wl}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=wl}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=wl}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=wl}
T {access device of the side that holds 1: both ends at vdd as on a precharged bitline} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l24 lab=wl}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=wl}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 320 230 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 320 200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l32 lab=wl}
C {capa.sym} 600 200 0 0 {name=C1 m=1 value=6.4f}
C {lab_pin.sym} 600 170 0 0 {name=l33 lab=wl}
C {lab_pin.sym} 600 230 0 0 {name=l34 lab=vss}
T {64 um of local wordline, as a real one} 630 190 0 0 0.2 0.2 {}
T {the load of one local wordline, four cells. Half the devices have their channel formed when wl rises, as the access devices on the 0 side of a real row do, so dwl falls with the slowest real local wordline.} 0 450 0 0 0.2 0.2 {}
