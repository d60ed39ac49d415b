v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 380 0 1 {name=p2 lab=VSSA}
C {opin.sym} 3080 0 0 0 {name=p3 lab=VIN}
C {iopin.sym} 40 0 0 1 {name=p4 lab=VX}
C {iopin.sym} 40 40 0 1 {name=p5 lab=IB}
C {iopin.sym} 40 80 0 1 {name=p6 lab=IOFF}
C {iopin.sym} 40 120 0 1 {name=p7 lab=IREF}
C {ipin.sym} 40 160 0 0 {name=p8 lab=PHI1}
C {ipin.sym} 40 200 0 0 {name=p9 lab=PHI2}
C {ipin.sym} 40 240 0 0 {name=p10 lab=RST}
C {iopin.sym} 40 280 0 1 {name=p11 lab=OUT}
N 2360 130 2360 260 {}
N 2360 320 2360 380 {}
N 40 380 2360 380 {}
N 2360 70 2360 -60 {}
N 40 -60 2360 -60 {}
N 2360 290 2360 320 {}
N 2360 100 2360 70 {}
C {itslope_ota.sym} 2690 70 0 0 {name=XA spiceprefix=X}
C {lab_pin.sym} 2770 70 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 2770 90 0 1 {name=l2 lab=VSSA}
C {lab_pin.sym} 2610 70 0 0 {name=l3 lab=VX}
C {lab_pin.sym} 2610 90 0 0 {name=l4 lab=SUM}
C {lab_pin.sym} 2770 110 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 2770 130 0 1 {name=l6 lab=IB}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 30 0 0 {name=RINT_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 90 0 0 {name=RINT_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 60 0 1 {name=l7 lab=RINT_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 150 0 0 {name=RINT_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 120 0 1 {name=l8 lab=RINT_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 150 2 1 {name=RINT_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 180 0 1 {name=l9 lab=RINT_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 90 2 1 {name=RINT_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 120 0 1 {name=l10 lab=RINT_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 30 2 1 {name=RINT_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 60 0 1 {name=l11 lab=RINT_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 30 0 0 {name=RINT_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 0 0 1 {name=l12 lab=RINT_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 90 0 0 {name=RINT_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 60 0 1 {name=l13 lab=RINT_n7}
C {lab_pin.sym} 140 30 0 0 {name=l14 lab=VSSA}
C {lab_pin.sym} 240 30 0 0 {name=l15 lab=VSSA}
C {lab_pin.sym} 340 30 0 0 {name=l16 lab=VSSA}
N 160 180 260 180 {}
N 260 0 360 0 {}
N 360 120 360 200 {}
N 360 200 160 200 {}
N 140 30 140 90 {}
N 140 90 140 150 {}
N 240 30 240 90 {}
N 240 90 240 150 {}
N 340 30 340 90 {}
C {lab_pin.sym} 160 0 0 1 {name=l17 lab=RIN}
C {lab_pin.sym} 160 200 0 1 {name=l18 lab=SUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CINT W=22.285 L=22.285 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l19 lab=SUM}
C {lab_pin.sym} 600 130 0 1 {name=l20 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=SIN_N W=64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=PHI1}
C {lab_pin.sym} 820 130 0 1 {name=l23 lab=RIN}
C {lab_pin.sym} 820 100 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1020 100 0 0 {name=SIN_P W=128 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 130 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 1000 100 0 0 {name=l26 lab=PHI1B}
C {lab_pin.sym} 1040 70 0 1 {name=l27 lab=RIN}
C {lab_pin.sym} 1040 100 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=SPK_N W=64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l29 lab=VX}
C {lab_pin.sym} 1220 100 0 0 {name=l30 lab=PHI1B}
C {lab_pin.sym} 1260 130 0 1 {name=l31 lab=RIN}
C {lab_pin.sym} 1260 100 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 0 {name=SPK_P W=128 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 130 0 1 {name=l33 lab=VX}
C {lab_pin.sym} 1440 100 0 0 {name=l34 lab=PHI1}
C {lab_pin.sym} 1480 70 0 1 {name=l35 lab=RIN}
C {lab_pin.sym} 1480 100 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=SOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 70 0 1 {name=l37 lab=SUM}
C {lab_pin.sym} 1660 100 0 0 {name=l38 lab=PHI1}
C {lab_pin.sym} 1700 130 0 1 {name=l39 lab=IOFF}
C {lab_pin.sym} 1700 100 0 1 {name=l40 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1940 100 0 1 {name=SREF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l41 lab=SUM}
C {lab_pin.sym} 1960 100 0 1 {name=l42 lab=PHI2}
C {lab_pin.sym} 1920 130 0 0 {name=l43 lab=IREF}
C {lab_pin.sym} 1920 100 0 0 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2120 100 0 0 {name=SRST W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 70 0 1 {name=l45 lab=SUM}
C {lab_pin.sym} 2100 100 0 0 {name=l46 lab=RST}
C {lab_pin.sym} 2140 130 0 1 {name=l47 lab=OUT}
C {lab_pin.sym} 2140 100 0 1 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2340 290 0 0 {name=SINV_N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 290 0 0 {name=l49 lab=PHI1}
C {sky130_fd_pr/pfet_01v8.sym} 2340 100 0 0 {name=SINV_P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 130 0 1 {name=l50 lab=PHI1B}
C {lab_pin.sym} 2320 100 0 0 {name=l51 lab=PHI1}
