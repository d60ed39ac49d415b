v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 780 0 1 {name=p2 lab=VSSA}
C {iopin.sym} 40 0 0 1 {name=p3 lab=VIN}
C {iopin.sym} 40 40 0 1 {name=p4 lab=VX}
C {iopin.sym} 40 80 0 1 {name=p5 lab=IB}
C {iopin.sym} 40 120 0 1 {name=p6 lab=IOFF}
C {iopin.sym} 40 160 0 1 {name=p7 lab=IREF}
C {ipin.sym} 40 200 0 0 {name=p8 lab=PHI1}
C {ipin.sym} 40 240 0 0 {name=p9 lab=PHI2}
C {ipin.sym} 40 280 0 0 {name=p10 lab=RST}
C {iopin.sym} 1760 0 0 0 {name=p11 lab=OUT}
N 600 60 600 120 {}
N 600 600 600 660 {}
N 1480 60 1480 660 {}
N 1480 720 1480 780 {}
N 40 780 1480 780 {}
N 1480 0 1480 -60 {}
N 40 -60 1480 -60 {}
N 1480 690 1480 720 {}
N 1480 30 1480 0 {}
C {itslope_ota.sym} 270 340 0 0 {name=XA spiceprefix=X}
C {lab_pin.sym} 350 340 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 350 360 0 1 {name=l2 lab=VSSA}
C {lab_pin.sym} 190 340 0 0 {name=l3 lab=VX}
C {lab_pin.sym} 190 360 0 0 {name=l4 lab=SUM}
C {lab_pin.sym} 350 380 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 190 380 0 0 {name=l6 lab=IB}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 150 0 0 {name=RINT_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 210 0 0 {name=RINT_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 180 0 1 {name=l7 lab=RINT_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 270 0 0 {name=RINT_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 240 0 1 {name=l8 lab=RINT_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 330 0 0 {name=RINT_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 300 0 1 {name=l9 lab=RINT_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 390 0 0 {name=RINT_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 360 0 1 {name=l10 lab=RINT_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 450 0 0 {name=RINT_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 420 0 1 {name=l11 lab=RINT_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 510 0 0 {name=RINT_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 480 0 1 {name=l12 lab=RINT_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 570 0 0 {name=RINT_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 540 0 1 {name=l13 lab=RINT_n7}
C {lab_pin.sym} 580 150 0 0 {name=l14 lab=VSSA}
N 580 150 580 210 {}
N 580 210 580 270 {}
N 580 270 580 330 {}
N 580 330 580 390 {}
N 580 390 580 450 {}
N 580 450 580 510 {}
N 580 510 580 570 {}
C {lab_pin.sym} 600 600 0 1 {name=l15 lab=SUM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 690 0 0 {name=CINT W=22.285 L=22.285 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 720 0 1 {name=l16 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 580 30 0 0 {name=SIN_N W=64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 0 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 560 30 0 0 {name=l18 lab=PHI1}
C {lab_pin.sym} 600 60 0 1 {name=l19 lab=RIN}
C {lab_pin.sym} 600 30 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1020 360 0 0 {name=SIN_P W=128 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 390 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 1000 360 0 0 {name=l22 lab=PHI1B}
C {lab_pin.sym} 1040 330 0 1 {name=l23 lab=RIN}
C {lab_pin.sym} 1040 360 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 840 30 0 1 {name=SPK_N W=64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 0 0 0 {name=l25 lab=VX}
C {lab_pin.sym} 860 30 0 1 {name=l26 lab=PHI1B}
C {lab_pin.sym} 820 60 0 0 {name=l27 lab=RIN}
C {lab_pin.sym} 820 30 0 0 {name=l28 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1280 360 0 1 {name=SPK_P W=128 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 390 0 0 {name=l29 lab=VX}
C {lab_pin.sym} 1300 360 0 1 {name=l30 lab=PHI1}
C {lab_pin.sym} 1260 330 0 0 {name=l31 lab=RIN}
C {lab_pin.sym} 1260 360 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 690 0 0 {name=SOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 660 0 1 {name=l33 lab=SUM}
C {lab_pin.sym} 780 690 0 0 {name=l34 lab=PHI1}
C {lab_pin.sym} 820 720 0 1 {name=l35 lab=IOFF}
C {lab_pin.sym} 820 690 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1060 690 0 1 {name=SREF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 660 0 0 {name=l37 lab=SUM}
C {lab_pin.sym} 1080 690 0 1 {name=l38 lab=PHI2}
C {lab_pin.sym} 1040 720 0 0 {name=l39 lab=IREF}
C {lab_pin.sym} 1040 690 0 0 {name=l40 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1240 690 0 0 {name=SRST W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 660 0 1 {name=l41 lab=SUM}
C {lab_pin.sym} 1220 690 0 0 {name=l42 lab=RST}
C {lab_pin.sym} 1260 720 0 1 {name=l43 lab=OUT}
C {lab_pin.sym} 1260 690 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 690 0 1 {name=SINV_N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 690 0 1 {name=l45 lab=PHI1}
C {sky130_fd_pr/pfet_01v8.sym} 1460 30 0 0 {name=SINV_P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 60 0 1 {name=l46 lab=PHI1B}
C {lab_pin.sym} 1440 30 0 0 {name=l47 lab=PHI1}
