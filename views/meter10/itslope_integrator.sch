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
C {opin.sym} -200 80 0 0 {name=p3 lab=VIN}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VX}
C {iopin.sym} -200 160 0 0 {name=p5 lab=IB}
C {iopin.sym} -200 200 0 0 {name=p6 lab=IOFF}
C {iopin.sym} -200 240 0 0 {name=p7 lab=IREF}
C {ipin.sym} -200 280 0 0 {name=p8 lab=PHI1}
C {ipin.sym} -200 320 0 0 {name=p9 lab=PHI2}
C {ipin.sym} -200 360 0 0 {name=p10 lab=RST}
C {iopin.sym} -200 400 0 0 {name=p11 lab=OUT}
C {itslope_ota.sym} 0 0 0 0 {name=XA spiceprefix=X}
C {lab_pin.sym} 80 0 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 80 20 0 1 {name=l2 lab=VSSA}
C {lab_pin.sym} -80 0 0 0 {name=l3 lab=VX}
C {lab_pin.sym} -80 20 0 0 {name=l4 lab=SUM}
C {lab_pin.sym} 80 40 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 80 60 0 1 {name=l6 lab=IB}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 0 0 0 {name=RINT_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l7 lab=RIN}
C {lab_pin.sym} 240 30 0 0 {name=l8 lab=RINT_n1}
C {lab_pin.sym} 220 0 0 0 {name=l9 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 0 0 0 {name=RINT_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l10 lab=RINT_n1}
C {lab_pin.sym} 480 30 0 0 {name=l11 lab=RINT_n2}
C {lab_pin.sym} 460 0 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 0 0 0 {name=RINT_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=RINT_n2}
C {lab_pin.sym} 720 30 0 0 {name=l14 lab=RINT_n3}
C {lab_pin.sym} 700 0 0 0 {name=l15 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 0 0 0 {name=RINT_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l16 lab=RINT_n3}
C {lab_pin.sym} 960 30 0 0 {name=l17 lab=RINT_n4}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 0 0 0 {name=RINT_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=RINT_n4}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=RINT_n5}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 0 0 0 {name=RINT_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l22 lab=RINT_n5}
C {lab_pin.sym} 1440 30 0 0 {name=l23 lab=RINT_n6}
C {lab_pin.sym} 1420 0 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 0 0 0 {name=RINT_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l25 lab=RINT_n6}
C {lab_pin.sym} 1680 30 0 0 {name=l26 lab=RINT_n7}
C {lab_pin.sym} 1660 0 0 0 {name=l27 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 160 0 0 {name=RINT_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l28 lab=RINT_n7}
C {lab_pin.sym} 0 190 0 0 {name=l29 lab=SUM}
C {lab_pin.sym} -20 160 0 0 {name=l30 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 160 0 0 {name=CINT W=44.57 L=44.57 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 130 0 0 {name=l31 lab=SUM}
C {lab_pin.sym} 240 190 0 0 {name=l32 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 480 160 0 0 {name=SIN_N W=64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 130 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 460 160 0 0 {name=l34 lab=PHI1}
C {lab_pin.sym} 500 190 0 1 {name=l35 lab=RIN}
C {lab_pin.sym} 500 160 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 720 160 0 0 {name=SIN_P W=128 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} 700 160 0 0 {name=l38 lab=PHI1B}
C {lab_pin.sym} 740 130 0 1 {name=l39 lab=RIN}
C {lab_pin.sym} 740 160 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 960 160 0 0 {name=SPK_N W=64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 130 0 1 {name=l41 lab=VX}
C {lab_pin.sym} 940 160 0 0 {name=l42 lab=PHI1B}
C {lab_pin.sym} 980 190 0 1 {name=l43 lab=RIN}
C {lab_pin.sym} 980 160 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=SPK_P W=128 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l45 lab=VX}
C {lab_pin.sym} 1180 160 0 0 {name=l46 lab=PHI1}
C {lab_pin.sym} 1220 130 0 1 {name=l47 lab=RIN}
C {lab_pin.sym} 1220 160 0 1 {name=l48 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1440 160 0 0 {name=SOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 130 0 1 {name=l49 lab=SUM}
C {lab_pin.sym} 1420 160 0 0 {name=l50 lab=PHI1}
C {lab_pin.sym} 1460 190 0 1 {name=l51 lab=IOFF}
C {lab_pin.sym} 1460 160 0 1 {name=l52 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1680 160 0 0 {name=SOFF_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l53 lab=SUM}
C {lab_pin.sym} 1660 160 0 0 {name=l54 lab=PHI1B}
C {lab_pin.sym} 1700 130 0 1 {name=l55 lab=IOFF}
C {lab_pin.sym} 1700 160 0 1 {name=l56 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=SREF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l57 lab=SUM}
C {lab_pin.sym} -20 320 0 0 {name=l58 lab=PHI2}
C {lab_pin.sym} 20 350 0 1 {name=l59 lab=IREF}
C {lab_pin.sym} 20 320 0 1 {name=l60 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 240 320 0 0 {name=SREF_P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 350 0 1 {name=l61 lab=SUM}
C {lab_pin.sym} 220 320 0 0 {name=l62 lab=PHI2B}
C {lab_pin.sym} 260 290 0 1 {name=l63 lab=IREF}
C {lab_pin.sym} 260 320 0 1 {name=l64 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 480 320 0 0 {name=SRST W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 290 0 1 {name=l65 lab=SUM}
C {lab_pin.sym} 460 320 0 0 {name=l66 lab=RST}
C {lab_pin.sym} 500 350 0 1 {name=l67 lab=OUT}
C {lab_pin.sym} 500 320 0 1 {name=l68 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 720 320 0 0 {name=SRST_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 350 0 1 {name=l69 lab=SUM}
C {lab_pin.sym} 700 320 0 0 {name=l70 lab=RSTB}
C {lab_pin.sym} 740 290 0 1 {name=l71 lab=OUT}
C {lab_pin.sym} 740 320 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 960 320 0 0 {name=SINV_N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l73 lab=PHI1B}
C {lab_pin.sym} 940 320 0 0 {name=l74 lab=PHI1}
C {lab_pin.sym} 980 350 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 980 320 0 1 {name=l76 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=SINV_P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 350 0 1 {name=l77 lab=PHI1B}
C {lab_pin.sym} 1180 320 0 0 {name=l78 lab=PHI1}
C {lab_pin.sym} 1220 290 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 1220 320 0 1 {name=l80 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1440 320 0 0 {name=SINV2_N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 290 0 1 {name=l81 lab=PHI2B}
C {lab_pin.sym} 1420 320 0 0 {name=l82 lab=PHI2}
C {lab_pin.sym} 1460 350 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 1460 320 0 1 {name=l84 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1680 320 0 0 {name=SINV2_P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 350 0 1 {name=l85 lab=PHI2B}
C {lab_pin.sym} 1660 320 0 0 {name=l86 lab=PHI2}
C {lab_pin.sym} 1700 290 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 1700 320 0 1 {name=l88 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=SINV3_N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l89 lab=RSTB}
C {lab_pin.sym} -20 480 0 0 {name=l90 lab=RST}
C {lab_pin.sym} 20 510 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 20 480 0 1 {name=l92 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 240 480 0 0 {name=SINV3_P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 510 0 1 {name=l93 lab=RSTB}
C {lab_pin.sym} 220 480 0 0 {name=l94 lab=RST}
C {lab_pin.sym} 260 450 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 260 480 0 1 {name=l96 lab=VDDA}
