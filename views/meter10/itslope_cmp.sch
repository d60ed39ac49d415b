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
C {iopin.sym} -200 80 0 0 {name=p3 lab=INP}
C {iopin.sym} -200 120 0 0 {name=p4 lab=INM}
C {ipin.sym} -200 160 0 0 {name=p5 lab=AZ}
C {ipin.sym} -200 200 0 0 {name=p6 lab=CLK}
C {iopin.sym} -200 240 0 0 {name=p7 lab=IB}
C {iopin.sym} -200 280 0 0 {name=p8 lab=QP}
C {iopin.sym} -200 320 0 0 {name=p9 lab=QM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CAZ1 W=29.24 L=29.24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=CAZ2 W=29.24 L=29.24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l3 lab=INM}
C {lab_pin.sym} 240 30 0 0 {name=l4 lab=GM}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MN1 W=10.32 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=OM}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=GP}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=TP}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN2 W=10.32 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=OP}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=GM}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=TP}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 0 0 0 {name=RL1_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 960 30 0 0 {name=l14 lab=RL1_n1}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 0 0 0 {name=RL1_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l16 lab=RL1_n1}
C {lab_pin.sym} 1200 30 0 0 {name=l17 lab=RL1_n2}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 0 0 0 {name=RL1_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l19 lab=RL1_n2}
C {lab_pin.sym} 1440 30 0 0 {name=l20 lab=RL1_n3}
C {lab_pin.sym} 1420 0 0 0 {name=l21 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 0 0 0 {name=RL1_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l22 lab=RL1_n3}
C {lab_pin.sym} 1680 30 0 0 {name=l23 lab=RL1_n4}
C {lab_pin.sym} 1660 0 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 160 0 0 {name=RL1_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l25 lab=RL1_n4}
C {lab_pin.sym} 0 190 0 0 {name=l26 lab=RL1_n5}
C {lab_pin.sym} -20 160 0 0 {name=l27 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 160 0 0 {name=RL1_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 130 0 0 {name=l28 lab=RL1_n5}
C {lab_pin.sym} 240 190 0 0 {name=l29 lab=RL1_n6}
C {lab_pin.sym} 220 160 0 0 {name=l30 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 160 0 0 {name=RL1_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 130 0 0 {name=l31 lab=RL1_n6}
C {lab_pin.sym} 480 190 0 0 {name=l32 lab=RL1_n7}
C {lab_pin.sym} 460 160 0 0 {name=l33 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 160 0 0 {name=RL1_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l34 lab=RL1_n7}
C {lab_pin.sym} 720 190 0 0 {name=l35 lab=OM}
C {lab_pin.sym} 700 160 0 0 {name=l36 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 160 0 0 {name=RL2_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 130 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 960 190 0 0 {name=l38 lab=RL2_n1}
C {lab_pin.sym} 940 160 0 0 {name=l39 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 160 0 0 {name=RL2_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l40 lab=RL2_n1}
C {lab_pin.sym} 1200 190 0 0 {name=l41 lab=RL2_n2}
C {lab_pin.sym} 1180 160 0 0 {name=l42 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 160 0 0 {name=RL2_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 130 0 0 {name=l43 lab=RL2_n2}
C {lab_pin.sym} 1440 190 0 0 {name=l44 lab=RL2_n3}
C {lab_pin.sym} 1420 160 0 0 {name=l45 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 160 0 0 {name=RL2_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 130 0 0 {name=l46 lab=RL2_n3}
C {lab_pin.sym} 1680 190 0 0 {name=l47 lab=RL2_n4}
C {lab_pin.sym} 1660 160 0 0 {name=l48 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 320 0 0 {name=RL2_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l49 lab=RL2_n4}
C {lab_pin.sym} 0 350 0 0 {name=l50 lab=RL2_n5}
C {lab_pin.sym} -20 320 0 0 {name=l51 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 320 0 0 {name=RL2_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 290 0 0 {name=l52 lab=RL2_n5}
C {lab_pin.sym} 240 350 0 0 {name=l53 lab=RL2_n6}
C {lab_pin.sym} 220 320 0 0 {name=l54 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 320 0 0 {name=RL2_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l55 lab=RL2_n6}
C {lab_pin.sym} 480 350 0 0 {name=l56 lab=RL2_n7}
C {lab_pin.sym} 460 320 0 0 {name=l57 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 320 0 0 {name=RL2_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l58 lab=RL2_n7}
C {lab_pin.sym} 720 350 0 0 {name=l59 lab=OP}
C {lab_pin.sym} 700 320 0 0 {name=l60 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 960 320 0 0 {name=MN5 W=1.66 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l61 lab=TP}
C {lab_pin.sym} 940 320 0 0 {name=l62 lab=IB}
C {lab_pin.sym} 980 350 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 980 320 0 1 {name=l64 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MN6 W=1.66 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l65 lab=IB}
C {lab_pin.sym} 1180 320 0 0 {name=l66 lab=IB}
C {lab_pin.sym} 1220 350 0 1 {name=l67 lab=VSSA}
C {lab_pin.sym} 1220 320 0 1 {name=l68 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 320 0 0 {name=CL1 W=10.9 L=10.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 290 0 0 {name=l69 lab=OM}
C {lab_pin.sym} 1440 350 0 0 {name=l70 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 320 0 0 {name=CL2 W=10.9 L=10.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 290 0 0 {name=l71 lab=OP}
C {lab_pin.sym} 1680 350 0 0 {name=l72 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=SAZ1 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l73 lab=GP}
C {lab_pin.sym} -20 480 0 0 {name=l74 lab=AZ}
C {lab_pin.sym} 20 510 0 1 {name=l75 lab=OM}
C {lab_pin.sym} 20 480 0 1 {name=l76 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 240 480 0 0 {name=SAZ2 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 450 0 1 {name=l77 lab=GM}
C {lab_pin.sym} 220 480 0 0 {name=l78 lab=AZ}
C {lab_pin.sym} 260 510 0 1 {name=l79 lab=OP}
C {lab_pin.sym} 260 480 0 1 {name=l80 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 480 480 0 0 {name=ML9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l81 lab=TL}
C {lab_pin.sym} 460 480 0 0 {name=l82 lab=CLK}
C {lab_pin.sym} 500 510 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 500 480 0 1 {name=l84 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=ML1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l85 lab=XM}
C {lab_pin.sym} 700 480 0 0 {name=l86 lab=OM}
C {lab_pin.sym} 740 510 0 1 {name=l87 lab=TL}
C {lab_pin.sym} 740 480 0 1 {name=l88 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 960 480 0 0 {name=ML2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l89 lab=XP}
C {lab_pin.sym} 940 480 0 0 {name=l90 lab=OP}
C {lab_pin.sym} 980 510 0 1 {name=l91 lab=TL}
C {lab_pin.sym} 980 480 0 1 {name=l92 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=ML3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l93 lab=QM}
C {lab_pin.sym} 1180 480 0 0 {name=l94 lab=QP}
C {lab_pin.sym} 1220 510 0 1 {name=l95 lab=XM}
C {lab_pin.sym} 1220 480 0 1 {name=l96 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1440 480 0 0 {name=ML4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l97 lab=QP}
C {lab_pin.sym} 1420 480 0 0 {name=l98 lab=QM}
C {lab_pin.sym} 1460 510 0 1 {name=l99 lab=XP}
C {lab_pin.sym} 1460 480 0 1 {name=l100 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1680 480 0 0 {name=ML5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 510 0 1 {name=l101 lab=QM}
C {lab_pin.sym} 1660 480 0 0 {name=l102 lab=QP}
C {lab_pin.sym} 1700 450 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 1700 480 0 1 {name=l104 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=ML6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l105 lab=QP}
C {lab_pin.sym} -20 640 0 0 {name=l106 lab=QM}
C {lab_pin.sym} 20 610 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 20 640 0 1 {name=l108 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 240 640 0 0 {name=ML7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 670 0 1 {name=l109 lab=QM}
C {lab_pin.sym} 220 640 0 0 {name=l110 lab=CLK}
C {lab_pin.sym} 260 610 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 260 640 0 1 {name=l112 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 480 640 0 0 {name=ML8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 670 0 1 {name=l113 lab=QP}
C {lab_pin.sym} 460 640 0 0 {name=l114 lab=CLK}
C {lab_pin.sym} 500 610 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 500 640 0 1 {name=l116 lab=VDDA}
