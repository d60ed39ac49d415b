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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MC1 W=1.0 L=1.0 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IO1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IO1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MB1 W=23.46 L=4.0 nf=1 mult=7 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=NB}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MC2 W=1.0 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=RIN}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=IO1}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=D2}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MB2 W=23.46 L=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=D2}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MC3 W=1.0 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=RVB}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=IO1}
C {lab_pin.sym} 980 30 0 1 {name=l19 lab=D3}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MB3 W=23.46 L=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=D3}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 0 0 0 {name=RX_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l25 lab=IO2}
C {lab_pin.sym} 1440 30 0 0 {name=l26 lab=RX_n1}
C {lab_pin.sym} 1420 0 0 0 {name=l27 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 0 0 0 {name=RX_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l28 lab=RX_n1}
C {lab_pin.sym} 1680 30 0 0 {name=l29 lab=RX_n2}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 160 0 0 {name=RX_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l31 lab=RX_n2}
C {lab_pin.sym} 0 190 0 0 {name=l32 lab=VSSA}
C {lab_pin.sym} -20 160 0 0 {name=l33 lab=VSSA}
