v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -60 0 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 540 0 1 {name=p2 lab=VSSA}
C {iopin.sym} -60 40 0 1 {name=p3 lab=IO1}
C {iopin.sym} -60 80 0 1 {name=p4 lab=IO2}
C {iopin.sym} 1320 0 0 0 {name=p5 lab=RIN}
C {iopin.sym} 1320 40 0 0 {name=p6 lab=RVB}
N 160 60 160 270 {}
N 380 60 380 270 {}
N 600 60 600 270 {}
N 200 30 340 30 {}
N 200 300 340 300 {}
N 160 330 160 540 {}
N 380 330 380 540 {}
N 600 330 600 540 {}
N 820 480 820 540 {}
N 40 540 160 540 {}
N 160 540 380 540 {}
N 380 540 600 540 {}
N 600 540 820 540 {}
N 160 300 160 330 {}
N 380 300 380 330 {}
N 600 300 600 330 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 30 0 1 {name=MC1 W=1.0 L=1.0 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 0 0 0 {name=l1 lab=IO1}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=IO1}
C {lab_pin.sym} 160 60 0 0 {name=l3 lab=NB}
C {lab_pin.sym} 160 30 0 0 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 180 300 0 1 {name=MB1 W=23.09 L=4.0 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 300 0 1 {name=l5 lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 360 30 0 0 {name=MC2 W=1.0 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=RIN}
C {lab_pin.sym} 380 60 0 1 {name=l7 lab=D2}
C {lab_pin.sym} 380 30 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=MB2 W=23.09 L=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 30 0 0 {name=MC3 W=1.0 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 0 0 1 {name=l9 lab=RVB}
C {lab_pin.sym} 560 30 0 0 {name=l10 lab=IO1}
C {lab_pin.sym} 600 60 0 1 {name=l11 lab=D3}
C {lab_pin.sym} 600 30 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 580 300 0 0 {name=MB3 W=23.09 L=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 300 0 0 {name=l13 lab=NB}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 150 0 0 {name=RX_1 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 210 0 0 {name=RX_2 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 180 0 1 {name=l14 lab=RX_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 270 0 0 {name=RX_3 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 240 0 1 {name=l15 lab=RX_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 330 0 0 {name=RX_4 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 300 0 1 {name=l16 lab=RX_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 390 0 0 {name=RX_5 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 360 0 1 {name=l17 lab=RX_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 450 0 0 {name=RX_6 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l18 lab=RX_n5}
C {lab_pin.sym} 800 150 0 0 {name=l19 lab=VSSA}
N 800 150 800 210 {}
N 800 210 800 270 {}
N 800 270 800 330 {}
N 800 330 800 390 {}
N 800 390 800 450 {}
C {lab_pin.sym} 820 120 0 1 {name=l20 lab=IO2}
