v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 240 0 1 {name=p2 lab=VSSA}
C {iopin.sym} 40 40 0 1 {name=p3 lab=IO1}
C {iopin.sym} 40 80 0 1 {name=p4 lab=IO2}
C {opin.sym} 1320 0 0 0 {name=p5 lab=RIN}
C {opin.sym} 1320 40 0 0 {name=p6 lab=RVB}
N 200 90 340 90 {}
N 160 120 160 240 {}
N 380 120 380 240 {}
N 600 120 600 240 {}
N 820 180 820 240 {}
N 40 240 160 240 {}
N 160 240 380 240 {}
N 380 240 600 240 {}
N 600 240 820 240 {}
N 160 90 160 120 {}
N 380 90 380 120 {}
N 600 90 600 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 90 0 1 {name=MB1 W=0.42 L=2.0 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 60 0 0 {name=l1 lab=IO1}
C {lab_pin.sym} 200 90 0 1 {name=l2 lab=IO1}
C {sky130_fd_pr/nfet_01v8.sym} 360 90 0 0 {name=MB2 W=0.42 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 60 0 1 {name=l3 lab=RIN}
C {sky130_fd_pr/nfet_01v8.sym} 580 90 0 0 {name=MB3 W=0.42 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 60 0 1 {name=l4 lab=RVB}
C {lab_pin.sym} 560 90 0 0 {name=l5 lab=IO1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 30 0 0 {name=RX_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 90 0 0 {name=RX_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 60 0 1 {name=l6 lab=RX_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 150 0 0 {name=RX_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l7 lab=RX_n2}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=VSSA}
N 800 30 800 90 {}
N 800 90 800 150 {}
C {lab_pin.sym} 820 0 0 1 {name=l9 lab=IO2}
