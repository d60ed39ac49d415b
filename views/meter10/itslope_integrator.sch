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
C {iopin.sym} 40 0 0 1 {name=p3 lab=VIN}
C {iopin.sym} 40 40 0 1 {name=p4 lab=VX}
C {iopin.sym} 40 80 0 1 {name=p5 lab=IB}
C {iopin.sym} 40 120 0 1 {name=p6 lab=IOFF}
C {iopin.sym} 40 160 0 1 {name=p7 lab=IREF}
C {ipin.sym} 40 200 0 0 {name=p8 lab=PHI1}
C {ipin.sym} 40 240 0 0 {name=p9 lab=PHI2}
C {ipin.sym} 40 280 0 0 {name=p10 lab=RST}
C {iopin.sym} 3080 0 0 0 {name=p11 lab=OUT}
N 2800 130 2800 260 {}
N 2800 320 2800 380 {}
N 40 380 2800 380 {}
N 2800 70 2800 -60 {}
N 40 -60 2800 -60 {}
N 2800 290 2800 320 {}
N 2800 100 2800 70 {}
C {itslope_ota.sym} 270 70 0 0 {name=XA spiceprefix=X}
C {lab_pin.sym} 350 70 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 350 90 0 1 {name=l2 lab=VSSA}
C {lab_pin.sym} 190 70 0 0 {name=l3 lab=VX}
C {lab_pin.sym} 190 90 0 0 {name=l4 lab=SUM}
C {lab_pin.sym} 350 110 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 350 130 0 1 {name=l6 lab=IB}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 30 0 0 {name=RINT_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 90 0 0 {name=RINT_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 60 0 1 {name=l7 lab=RINT_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 150 0 0 {name=RINT_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 120 0 1 {name=l8 lab=RINT_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 150 2 1 {name=RINT_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 700 180 0 1 {name=l9 lab=RINT_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 90 2 1 {name=RINT_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 700 120 0 1 {name=l10 lab=RINT_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 30 2 1 {name=RINT_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 700 60 0 1 {name=l11 lab=RINT_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 30 0 0 {name=RINT_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 0 0 1 {name=l12 lab=RINT_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 90 0 0 {name=RINT_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 60 0 1 {name=l13 lab=RINT_n7}
C {lab_pin.sym} 580 30 0 0 {name=l14 lab=VSSA}
C {lab_pin.sym} 680 30 0 0 {name=l15 lab=VSSA}
C {lab_pin.sym} 780 30 0 0 {name=l16 lab=VSSA}
N 600 180 700 180 {}
N 700 0 800 0 {}
N 800 120 800 200 {}
N 800 200 600 200 {}
N 580 30 580 90 {}
N 580 90 580 150 {}
N 680 30 680 90 {}
N 680 90 680 150 {}
N 780 30 780 90 {}
C {lab_pin.sym} 600 0 0 1 {name=l17 lab=RIN}
C {lab_pin.sym} 600 200 0 1 {name=l18 lab=SUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 100 0 0 {name=CINT W=22.285 L=22.285 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 70 0 1 {name=l19 lab=SUM}
C {lab_pin.sym} 1040 130 0 1 {name=l20 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=SIN_N W=64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 1220 100 0 0 {name=l22 lab=PHI1}
C {lab_pin.sym} 1260 130 0 1 {name=l23 lab=RIN}
C {lab_pin.sym} 1260 100 0 1 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 0 {name=SIN_P W=128 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 130 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 1440 100 0 0 {name=l26 lab=PHI1B}
C {lab_pin.sym} 1480 70 0 1 {name=l27 lab=RIN}
C {lab_pin.sym} 1480 100 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=SPK_N W=64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 70 0 1 {name=l29 lab=VX}
C {lab_pin.sym} 1660 100 0 0 {name=l30 lab=PHI1B}
C {lab_pin.sym} 1700 130 0 1 {name=l31 lab=RIN}
C {lab_pin.sym} 1700 100 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=SPK_P W=128 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 130 0 1 {name=l33 lab=VX}
C {lab_pin.sym} 1880 100 0 0 {name=l34 lab=PHI1}
C {lab_pin.sym} 1920 70 0 1 {name=l35 lab=RIN}
C {lab_pin.sym} 1920 100 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2120 100 0 0 {name=SOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 70 0 1 {name=l37 lab=SUM}
C {lab_pin.sym} 2100 100 0 0 {name=l38 lab=PHI1}
C {lab_pin.sym} 2140 130 0 1 {name=l39 lab=IOFF}
C {lab_pin.sym} 2140 100 0 1 {name=l40 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2380 100 0 1 {name=SREF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 70 0 0 {name=l41 lab=SUM}
C {lab_pin.sym} 2400 100 0 1 {name=l42 lab=PHI2}
C {lab_pin.sym} 2360 130 0 0 {name=l43 lab=IREF}
C {lab_pin.sym} 2360 100 0 0 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2560 100 0 0 {name=SRST W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 70 0 1 {name=l45 lab=SUM}
C {lab_pin.sym} 2540 100 0 0 {name=l46 lab=RST}
C {lab_pin.sym} 2580 130 0 1 {name=l47 lab=OUT}
C {lab_pin.sym} 2580 100 0 1 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2780 290 0 0 {name=SINV_N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 290 0 0 {name=l49 lab=PHI1}
C {sky130_fd_pr/pfet_01v8.sym} 2780 100 0 0 {name=SINV_P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 130 0 1 {name=l50 lab=PHI1B}
C {lab_pin.sym} 2760 100 0 0 {name=l51 lab=PHI1}
