v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 660 0 1 {name=p2 lab=VSSA}
C {iopin.sym} 40 0 0 1 {name=p3 lab=VIN}
C {iopin.sym} 40 40 0 1 {name=p4 lab=VX}
C {iopin.sym} 40 80 0 1 {name=p5 lab=IB}
C {iopin.sym} 40 120 0 1 {name=p6 lab=IOFF}
C {iopin.sym} 40 160 0 1 {name=p7 lab=IREF}
C {ipin.sym} 40 200 0 0 {name=p8 lab=PHI1}
C {ipin.sym} 40 240 0 0 {name=p9 lab=PHI2}
C {ipin.sym} 40 280 0 0 {name=p10 lab=RST}
C {iopin.sym} 3080 0 0 0 {name=p11 lab=OUT}
N 2800 270 2800 540 {}
N 2800 600 2800 660 {}
N 40 660 2800 660 {}
N 2800 210 2800 -60 {}
N 40 -60 2800 -60 {}
N 2800 570 2800 600 {}
N 2800 240 2800 210 {}
C {itslope_ota.sym} 270 210 0 0 {name=XA spiceprefix=X}
C {lab_pin.sym} 350 210 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 350 230 0 1 {name=l2 lab=VSSA}
C {lab_pin.sym} 190 210 0 0 {name=l3 lab=VX}
C {lab_pin.sym} 190 230 0 0 {name=l4 lab=SUM}
C {lab_pin.sym} 350 250 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 350 270 0 1 {name=l6 lab=IB}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 30 0 0 {name=RINT_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 90 0 0 {name=RINT_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 60 0 1 {name=l7 lab=RINT_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 150 0 0 {name=RINT_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 120 0 1 {name=l8 lab=RINT_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 210 0 0 {name=RINT_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 180 0 1 {name=l9 lab=RINT_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 270 0 0 {name=RINT_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 240 0 1 {name=l10 lab=RINT_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 330 0 0 {name=RINT_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 300 0 1 {name=l11 lab=RINT_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 390 0 0 {name=RINT_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 360 0 1 {name=l12 lab=RINT_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 450 0 0 {name=RINT_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 420 0 1 {name=l13 lab=RINT_n7}
C {lab_pin.sym} 580 30 0 0 {name=l14 lab=VSSA}
N 580 30 580 90 {}
N 580 90 580 150 {}
N 580 150 580 210 {}
N 580 210 580 270 {}
N 580 270 580 330 {}
N 580 330 580 390 {}
N 580 390 580 450 {}
C {lab_pin.sym} 600 0 0 1 {name=l15 lab=RIN}
C {lab_pin.sym} 600 480 0 1 {name=l16 lab=SUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 240 0 0 {name=CINT W=22.285 L=22.285 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 210 0 1 {name=l17 lab=SUM}
C {lab_pin.sym} 1040 270 0 1 {name=l18 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 1240 240 0 0 {name=SIN_N W=64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 210 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 1220 240 0 0 {name=l20 lab=PHI1}
C {lab_pin.sym} 1260 270 0 1 {name=l21 lab=RIN}
C {lab_pin.sym} 1260 240 0 1 {name=l22 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1460 240 0 0 {name=SIN_P W=128 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 270 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 1440 240 0 0 {name=l24 lab=PHI1B}
C {lab_pin.sym} 1480 210 0 1 {name=l25 lab=RIN}
C {lab_pin.sym} 1480 240 0 1 {name=l26 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 240 0 0 {name=SPK_N W=64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l27 lab=VX}
C {lab_pin.sym} 1660 240 0 0 {name=l28 lab=PHI1B}
C {lab_pin.sym} 1700 270 0 1 {name=l29 lab=RIN}
C {lab_pin.sym} 1700 240 0 1 {name=l30 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1900 240 0 0 {name=SPK_P W=128 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l31 lab=VX}
C {lab_pin.sym} 1880 240 0 0 {name=l32 lab=PHI1}
C {lab_pin.sym} 1920 210 0 1 {name=l33 lab=RIN}
C {lab_pin.sym} 1920 240 0 1 {name=l34 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2120 240 0 0 {name=SOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 210 0 1 {name=l35 lab=SUM}
C {lab_pin.sym} 2100 240 0 0 {name=l36 lab=PHI1}
C {lab_pin.sym} 2140 270 0 1 {name=l37 lab=IOFF}
C {lab_pin.sym} 2140 240 0 1 {name=l38 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2380 240 0 1 {name=SREF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 210 0 0 {name=l39 lab=SUM}
C {lab_pin.sym} 2400 240 0 1 {name=l40 lab=PHI2}
C {lab_pin.sym} 2360 270 0 0 {name=l41 lab=IREF}
C {lab_pin.sym} 2360 240 0 0 {name=l42 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2560 240 0 0 {name=SRST W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 210 0 1 {name=l43 lab=SUM}
C {lab_pin.sym} 2540 240 0 0 {name=l44 lab=RST}
C {lab_pin.sym} 2580 270 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 2580 240 0 1 {name=l46 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2780 570 0 0 {name=SINV_N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 570 0 0 {name=l47 lab=PHI1}
C {sky130_fd_pr/pfet_01v8.sym} 2780 240 0 0 {name=SINV_P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 1 {name=l48 lab=PHI1B}
C {lab_pin.sym} 2760 240 0 0 {name=l49 lab=PHI1}
