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
C {iopin.sym} -60 0 0 1 {name=p3 lab=VIN}
C {iopin.sym} -60 40 0 1 {name=p4 lab=VX}
C {iopin.sym} -60 80 0 1 {name=p5 lab=IB}
C {iopin.sym} -60 120 0 1 {name=p6 lab=IOFF}
C {iopin.sym} -60 160 0 1 {name=p7 lab=IREF}
C {ipin.sym} -60 200 0 0 {name=p8 lab=PHI1}
C {ipin.sym} -60 240 0 0 {name=p9 lab=PHI2}
C {ipin.sym} -60 280 0 0 {name=p10 lab=RST}
C {iopin.sym} -60 320 0 1 {name=p11 lab=OUT}
N 600 60 600 120 {}
N 1040 60 1040 330 {}
N 2360 60 2360 330 {}
N 2580 60 2580 330 {}
N 2800 60 2800 330 {}
N 2360 390 2360 660 {}
N 2580 390 2580 660 {}
N 2800 390 2800 660 {}
N 40 660 2360 660 {}
N 2360 660 2580 660 {}
N 2580 660 2800 660 {}
N 2360 0 2360 -60 {}
N 2580 0 2580 -60 {}
N 2800 0 2800 -60 {}
N 40 -60 2360 -60 {}
N 2360 -60 2580 -60 {}
N 2580 -60 2800 -60 {}
N 2360 360 2360 390 {}
N 2360 30 2360 0 {}
N 2580 360 2580 390 {}
N 2580 30 2580 0 {}
N 2800 360 2800 390 {}
N 2800 30 2800 0 {}
C {itslope_ota.sym} 270 10 0 0 {name=XA spiceprefix=X}
C {lab_pin.sym} 350 10 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 350 30 0 1 {name=l2 lab=VSSA}
C {lab_pin.sym} 190 10 0 0 {name=l3 lab=VX}
C {lab_pin.sym} 190 30 0 0 {name=l4 lab=SUM}
C {lab_pin.sym} 350 50 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 190 50 0 0 {name=l6 lab=IB}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 360 0 0 {name=CINT W=22.285 L=22.285 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 390 0 1 {name=l16 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 580 30 0 0 {name=SIN_N W=64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 0 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 560 30 0 0 {name=l18 lab=PHI1}
C {lab_pin.sym} 600 60 0 1 {name=l19 lab=RIN}
C {lab_pin.sym} 600 30 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1240 360 0 0 {name=SIN_P W=128 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 390 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 1220 360 0 0 {name=l22 lab=PHI1B}
C {lab_pin.sym} 1260 330 0 1 {name=l23 lab=RIN}
C {lab_pin.sym} 1260 360 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 840 30 0 1 {name=SPK_N W=64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 0 0 0 {name=l25 lab=VX}
C {lab_pin.sym} 860 30 0 1 {name=l26 lab=PHI1B}
C {lab_pin.sym} 820 60 0 0 {name=l27 lab=RIN}
C {lab_pin.sym} 820 30 0 0 {name=l28 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 360 0 1 {name=SPK_P W=128 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 390 0 0 {name=l29 lab=VX}
C {lab_pin.sym} 1520 360 0 1 {name=l30 lab=PHI1}
C {lab_pin.sym} 1480 330 0 0 {name=l31 lab=RIN}
C {lab_pin.sym} 1480 360 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 360 0 0 {name=SOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 330 0 1 {name=l33 lab=SUM}
C {lab_pin.sym} 1660 360 0 0 {name=l34 lab=PHI1}
C {lab_pin.sym} 1700 390 0 1 {name=l35 lab=IOFF}
C {lab_pin.sym} 1700 360 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1020 30 0 0 {name=SOFF_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 60 0 1 {name=l37 lab=SUM}
C {lab_pin.sym} 1000 30 0 0 {name=l38 lab=PHI1B}
C {lab_pin.sym} 1040 0 0 1 {name=l39 lab=IOFF}
C {lab_pin.sym} 1040 30 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1940 360 0 1 {name=SREF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 330 0 0 {name=l41 lab=SUM}
C {lab_pin.sym} 1960 360 0 1 {name=l42 lab=PHI2}
C {lab_pin.sym} 1920 390 0 0 {name=l43 lab=IREF}
C {lab_pin.sym} 1920 360 0 0 {name=l44 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1240 30 0 0 {name=SREF_P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 60 0 1 {name=l45 lab=SUM}
C {lab_pin.sym} 1220 30 0 0 {name=l46 lab=PHI2B}
C {lab_pin.sym} 1260 0 0 1 {name=l47 lab=IREF}
C {lab_pin.sym} 1260 30 0 1 {name=l48 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2120 360 0 0 {name=SRST W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 330 0 1 {name=l49 lab=SUM}
C {lab_pin.sym} 2100 360 0 0 {name=l50 lab=RST}
C {lab_pin.sym} 2140 390 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} 2140 360 0 1 {name=l52 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1460 30 0 0 {name=SRST_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 60 0 1 {name=l53 lab=SUM}
C {lab_pin.sym} 1440 30 0 0 {name=l54 lab=RSTB}
C {lab_pin.sym} 1480 0 0 1 {name=l55 lab=OUT}
C {lab_pin.sym} 1480 30 0 1 {name=l56 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2380 360 0 1 {name=SINV_N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 360 0 1 {name=l57 lab=PHI1}
C {sky130_fd_pr/pfet_01v8.sym} 2340 30 0 0 {name=SINV_P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 60 0 1 {name=l58 lab=PHI1B}
C {lab_pin.sym} 2320 30 0 0 {name=l59 lab=PHI1}
C {sky130_fd_pr/nfet_01v8.sym} 2560 360 0 0 {name=SINV2_N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 360 0 0 {name=l60 lab=PHI2}
C {sky130_fd_pr/pfet_01v8.sym} 2600 30 0 1 {name=SINV2_P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 60 0 0 {name=l61 lab=PHI2B}
C {lab_pin.sym} 2620 30 0 1 {name=l62 lab=PHI2}
C {sky130_fd_pr/nfet_01v8.sym} 2820 360 0 1 {name=SINV3_N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 360 0 1 {name=l63 lab=RST}
C {sky130_fd_pr/pfet_01v8.sym} 2780 30 0 0 {name=SINV3_P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 60 0 1 {name=l64 lab=RSTB}
C {lab_pin.sym} 2760 30 0 0 {name=l65 lab=RST}
