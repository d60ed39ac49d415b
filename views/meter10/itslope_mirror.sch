v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -60 0 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 240 0 1 {name=p2 lab=VSSA}
C {iopin.sym} -60 40 0 1 {name=p3 lab=IN}
C {iopin.sym} 1100 0 0 0 {name=p4 lab=OUT}
N 160 60 160 120 {}
N 380 60 380 120 {}
N 200 30 340 30 {}
N 200 150 340 150 {}
N 160 180 160 240 {}
N 380 180 380 240 {}
N 600 180 600 240 {}
N 820 180 820 240 {}
N 40 240 160 240 {}
N 160 240 380 240 {}
N 380 240 600 240 {}
N 600 240 820 240 {}
N 160 150 160 180 {}
N 380 150 380 180 {}
N 600 150 600 120 {}
N 820 150 820 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 30 0 1 {name=MN3 W=2.1 L=1.0 nf=1 mult=28 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 0 0 0 {name=l1 lab=IN}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=IN}
C {lab_pin.sym} 160 60 0 0 {name=l3 lab=M1}
C {lab_pin.sym} 160 30 0 0 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 180 150 0 1 {name=MN1 W=43.24 L=4.0 nf=1 mult=28 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 150 0 1 {name=l5 lab=M1}
C {sky130_fd_pr/nfet_01v8.sym} 360 30 0 0 {name=MN4 W=2.1 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=OUT}
C {lab_pin.sym} 380 60 0 1 {name=l7 lab=M2}
C {lab_pin.sym} 380 30 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 360 150 0 0 {name=MN2 W=43.24 L=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 150 0 0 {name=DUM_MN1_MN2 W=10.81 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 120 0 1 {name=l9 lab=VSSA}
C {lab_pin.sym} 560 150 0 0 {name=l10 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=DUM_MN3_MN4 W=2.1 L=1.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 780 150 0 0 {name=l12 lab=VSSA}
