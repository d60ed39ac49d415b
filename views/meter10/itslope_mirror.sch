v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {iopin.sym} -200 80 0 0 {name=p3 lab=IN}
C {opin.sym} -200 120 0 0 {name=p4 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN3 W=2.1 L=1.0 nf=1 mult=31 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=M1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MN1 W=43.24 L=4.0 nf=1 mult=31 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=M1}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=M1}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MN4 W=2.1 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=M2}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN2 W=43.24 L=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=M2}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=M1}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VSSA}
