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
C {iopin.sym} -200 80 0 0 {name=p3 lab=IO1}
C {iopin.sym} -200 120 0 0 {name=p4 lab=IO2}
C {opin.sym} -200 160 0 0 {name=p5 lab=RIN}
C {opin.sym} -200 200 0 0 {name=p6 lab=RVB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 W=0.42 L=2.0 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IO1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IO1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MB2 W=0.42 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=RIN}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=IO1}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MB3 W=0.42 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=RVB}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=IO1}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 0 0 0 {name=RX_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=IO2}
C {lab_pin.sym} 720 30 0 0 {name=l14 lab=RX_n1}
C {lab_pin.sym} 700 0 0 0 {name=l15 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 0 0 0 {name=RX_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l16 lab=RX_n1}
C {lab_pin.sym} 960 30 0 0 {name=l17 lab=RX_n2}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 0 0 0 {name=RX_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=RX_n2}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=VSSA}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=VSSA}
