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
C {iopin.sym} -60 40 0 1 {name=p3 lab=IO1}
C {iopin.sym} -60 80 0 1 {name=p4 lab=IO2}
C {iopin.sym} 1100 0 0 0 {name=p5 lab=RIN}
C {iopin.sym} 1100 40 0 0 {name=p6 lab=RVB}
N 160 60 160 120 {}
N 380 60 380 120 {}
N 600 60 600 120 {}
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
N 600 150 600 180 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 30 0 1 {name=MC1 W=1.0 L=1.0 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 0 0 0 {name=l1 lab=IO1}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=IO1}
C {lab_pin.sym} 160 60 0 0 {name=l3 lab=NB}
C {lab_pin.sym} 160 30 0 0 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 180 150 0 1 {name=MB1 W=23.09 L=4.0 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 150 0 1 {name=l5 lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 360 30 0 0 {name=MC2 W=1.0 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=RIN}
C {lab_pin.sym} 380 60 0 1 {name=l7 lab=D2}
C {lab_pin.sym} 380 30 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 360 150 0 0 {name=MB2 W=23.09 L=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 30 0 0 {name=MC3 W=1.0 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 0 0 1 {name=l9 lab=RVB}
C {lab_pin.sym} 560 30 0 0 {name=l10 lab=IO1}
C {lab_pin.sym} 600 60 0 1 {name=l11 lab=D3}
C {lab_pin.sym} 600 30 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 580 150 0 0 {name=MB3 W=23.09 L=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 150 0 0 {name=l13 lab=NB}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 150 0 0 {name=RX_1 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l14 lab=IO2}
C {lab_pin.sym} 800 150 0 0 {name=l15 lab=VSSA}
