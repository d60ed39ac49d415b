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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CAZ1 W=10.0 L=10.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=CAZ2 W=10.0 L=10.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l3 lab=INM}
C {lab_pin.sym} 240 30 0 0 {name=l4 lab=GM}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MN1 W=0.87 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=OM}
C {lab_pin.sym} 460 0 0 0 {name=l6 lab=GP}
C {lab_pin.sym} 500 30 0 1 {name=l7 lab=TP}
C {lab_pin.sym} 500 0 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN2 W=0.87 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=OP}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=GM}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=TP}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 0 0 0 {name=RL1_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 960 30 0 0 {name=l14 lab=RL1_n1}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 0 0 0 {name=RL1_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l16 lab=RL1_n1}
C {lab_pin.sym} 1200 30 0 0 {name=l17 lab=RL1_n2}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 0 0 0 {name=RL1_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l19 lab=RL1_n2}
C {lab_pin.sym} 1440 30 0 0 {name=l20 lab=RL1_n3}
C {lab_pin.sym} 1420 0 0 0 {name=l21 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 0 0 0 {name=RL1_4 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l22 lab=RL1_n3}
C {lab_pin.sym} 1680 30 0 0 {name=l23 lab=RL1_n4}
C {lab_pin.sym} 1660 0 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 160 0 0 {name=RL1_5 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l25 lab=RL1_n4}
C {lab_pin.sym} 0 190 0 0 {name=l26 lab=RL1_n5}
C {lab_pin.sym} -20 160 0 0 {name=l27 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 160 0 0 {name=RL1_6 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 130 0 0 {name=l28 lab=RL1_n5}
C {lab_pin.sym} 240 190 0 0 {name=l29 lab=RL1_n6}
C {lab_pin.sym} 220 160 0 0 {name=l30 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 160 0 0 {name=RL1_7 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 130 0 0 {name=l31 lab=RL1_n6}
C {lab_pin.sym} 480 190 0 0 {name=l32 lab=RL1_n7}
C {lab_pin.sym} 460 160 0 0 {name=l33 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 160 0 0 {name=RL1_8 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l34 lab=RL1_n7}
C {lab_pin.sym} 720 190 0 0 {name=l35 lab=RL1_n8}
C {lab_pin.sym} 700 160 0 0 {name=l36 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 160 0 0 {name=RL1_9 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 130 0 0 {name=l37 lab=RL1_n8}
C {lab_pin.sym} 960 190 0 0 {name=l38 lab=RL1_n9}
C {lab_pin.sym} 940 160 0 0 {name=l39 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 160 0 0 {name=RL1_10 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l40 lab=RL1_n9}
C {lab_pin.sym} 1200 190 0 0 {name=l41 lab=RL1_n10}
C {lab_pin.sym} 1180 160 0 0 {name=l42 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 160 0 0 {name=RL1_11 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 130 0 0 {name=l43 lab=RL1_n10}
C {lab_pin.sym} 1440 190 0 0 {name=l44 lab=RL1_n11}
C {lab_pin.sym} 1420 160 0 0 {name=l45 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 160 0 0 {name=RL1_12 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 130 0 0 {name=l46 lab=RL1_n11}
C {lab_pin.sym} 1680 190 0 0 {name=l47 lab=RL1_n12}
C {lab_pin.sym} 1660 160 0 0 {name=l48 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 320 0 0 {name=RL1_13 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l49 lab=RL1_n12}
C {lab_pin.sym} 0 350 0 0 {name=l50 lab=RL1_n13}
C {lab_pin.sym} -20 320 0 0 {name=l51 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 320 0 0 {name=RL1_14 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 290 0 0 {name=l52 lab=RL1_n13}
C {lab_pin.sym} 240 350 0 0 {name=l53 lab=RL1_n14}
C {lab_pin.sym} 220 320 0 0 {name=l54 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 320 0 0 {name=RL1_15 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l55 lab=RL1_n14}
C {lab_pin.sym} 480 350 0 0 {name=l56 lab=OM}
C {lab_pin.sym} 460 320 0 0 {name=l57 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 320 0 0 {name=RL2_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l58 lab=VDDA}
C {lab_pin.sym} 720 350 0 0 {name=l59 lab=RL2_n1}
C {lab_pin.sym} 700 320 0 0 {name=l60 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 320 0 0 {name=RL2_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l61 lab=RL2_n1}
C {lab_pin.sym} 960 350 0 0 {name=l62 lab=RL2_n2}
C {lab_pin.sym} 940 320 0 0 {name=l63 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 320 0 0 {name=RL2_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 290 0 0 {name=l64 lab=RL2_n2}
C {lab_pin.sym} 1200 350 0 0 {name=l65 lab=RL2_n3}
C {lab_pin.sym} 1180 320 0 0 {name=l66 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 320 0 0 {name=RL2_4 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 290 0 0 {name=l67 lab=RL2_n3}
C {lab_pin.sym} 1440 350 0 0 {name=l68 lab=RL2_n4}
C {lab_pin.sym} 1420 320 0 0 {name=l69 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 320 0 0 {name=RL2_5 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 290 0 0 {name=l70 lab=RL2_n4}
C {lab_pin.sym} 1680 350 0 0 {name=l71 lab=RL2_n5}
C {lab_pin.sym} 1660 320 0 0 {name=l72 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 480 0 0 {name=RL2_6 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l73 lab=RL2_n5}
C {lab_pin.sym} 0 510 0 0 {name=l74 lab=RL2_n6}
C {lab_pin.sym} -20 480 0 0 {name=l75 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 480 0 0 {name=RL2_7 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 450 0 0 {name=l76 lab=RL2_n6}
C {lab_pin.sym} 240 510 0 0 {name=l77 lab=RL2_n7}
C {lab_pin.sym} 220 480 0 0 {name=l78 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 480 0 0 {name=RL2_8 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l79 lab=RL2_n7}
C {lab_pin.sym} 480 510 0 0 {name=l80 lab=RL2_n8}
C {lab_pin.sym} 460 480 0 0 {name=l81 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 480 0 0 {name=RL2_9 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l82 lab=RL2_n8}
C {lab_pin.sym} 720 510 0 0 {name=l83 lab=RL2_n9}
C {lab_pin.sym} 700 480 0 0 {name=l84 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 480 0 0 {name=RL2_10 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 450 0 0 {name=l85 lab=RL2_n9}
C {lab_pin.sym} 960 510 0 0 {name=l86 lab=RL2_n10}
C {lab_pin.sym} 940 480 0 0 {name=l87 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 480 0 0 {name=RL2_11 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 450 0 0 {name=l88 lab=RL2_n10}
C {lab_pin.sym} 1200 510 0 0 {name=l89 lab=RL2_n11}
C {lab_pin.sym} 1180 480 0 0 {name=l90 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 480 0 0 {name=RL2_12 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 450 0 0 {name=l91 lab=RL2_n11}
C {lab_pin.sym} 1440 510 0 0 {name=l92 lab=RL2_n12}
C {lab_pin.sym} 1420 480 0 0 {name=l93 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 480 0 0 {name=RL2_13 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 450 0 0 {name=l94 lab=RL2_n12}
C {lab_pin.sym} 1680 510 0 0 {name=l95 lab=RL2_n13}
C {lab_pin.sym} 1660 480 0 0 {name=l96 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 640 0 0 {name=RL2_14 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l97 lab=RL2_n13}
C {lab_pin.sym} 0 670 0 0 {name=l98 lab=RL2_n14}
C {lab_pin.sym} -20 640 0 0 {name=l99 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 640 0 0 {name=RL2_15 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 610 0 0 {name=l100 lab=RL2_n14}
C {lab_pin.sym} 240 670 0 0 {name=l101 lab=OP}
C {lab_pin.sym} 220 640 0 0 {name=l102 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 480 640 0 0 {name=MN5 W=0.42 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 610 0 1 {name=l103 lab=TP}
C {lab_pin.sym} 460 640 0 0 {name=l104 lab=IB}
C {lab_pin.sym} 500 670 0 1 {name=l105 lab=VSSA}
C {lab_pin.sym} 500 640 0 1 {name=l106 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 720 640 0 0 {name=MN6 W=0.42 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 610 0 1 {name=l107 lab=IB}
C {lab_pin.sym} 700 640 0 0 {name=l108 lab=IB}
C {lab_pin.sym} 740 670 0 1 {name=l109 lab=VSSA}
C {lab_pin.sym} 740 640 0 1 {name=l110 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 640 0 0 {name=CL1 W=3.16 L=3.16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 960 610 0 0 {name=l111 lab=OM}
C {lab_pin.sym} 960 670 0 0 {name=l112 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 640 0 0 {name=CL2 W=3.16 L=3.16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 610 0 0 {name=l113 lab=OP}
C {lab_pin.sym} 1200 670 0 0 {name=l114 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1440 640 0 0 {name=SAZ1 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 610 0 1 {name=l115 lab=GP}
C {lab_pin.sym} 1420 640 0 0 {name=l116 lab=AZ}
C {lab_pin.sym} 1460 670 0 1 {name=l117 lab=OM}
C {lab_pin.sym} 1460 640 0 1 {name=l118 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=SAZ2 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l119 lab=GM}
C {lab_pin.sym} 1660 640 0 0 {name=l120 lab=AZ}
C {lab_pin.sym} 1700 670 0 1 {name=l121 lab=OP}
C {lab_pin.sym} 1700 640 0 1 {name=l122 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=ML9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l123 lab=TL}
C {lab_pin.sym} -20 800 0 0 {name=l124 lab=CLK}
C {lab_pin.sym} 20 830 0 1 {name=l125 lab=VSSA}
C {lab_pin.sym} 20 800 0 1 {name=l126 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 240 800 0 0 {name=ML1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 770 0 1 {name=l127 lab=XM}
C {lab_pin.sym} 220 800 0 0 {name=l128 lab=OM}
C {lab_pin.sym} 260 830 0 1 {name=l129 lab=TL}
C {lab_pin.sym} 260 800 0 1 {name=l130 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 480 800 0 0 {name=ML2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l131 lab=XP}
C {lab_pin.sym} 460 800 0 0 {name=l132 lab=OP}
C {lab_pin.sym} 500 830 0 1 {name=l133 lab=TL}
C {lab_pin.sym} 500 800 0 1 {name=l134 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=ML3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l135 lab=QM}
C {lab_pin.sym} 700 800 0 0 {name=l136 lab=QP}
C {lab_pin.sym} 740 830 0 1 {name=l137 lab=XM}
C {lab_pin.sym} 740 800 0 1 {name=l138 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 960 800 0 0 {name=ML4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l139 lab=QP}
C {lab_pin.sym} 940 800 0 0 {name=l140 lab=QM}
C {lab_pin.sym} 980 830 0 1 {name=l141 lab=XP}
C {lab_pin.sym} 980 800 0 1 {name=l142 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=ML5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l143 lab=QM}
C {lab_pin.sym} 1180 800 0 0 {name=l144 lab=QP}
C {lab_pin.sym} 1220 770 0 1 {name=l145 lab=VDDA}
C {lab_pin.sym} 1220 800 0 1 {name=l146 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1440 800 0 0 {name=ML6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 830 0 1 {name=l147 lab=QP}
C {lab_pin.sym} 1420 800 0 0 {name=l148 lab=QM}
C {lab_pin.sym} 1460 770 0 1 {name=l149 lab=VDDA}
C {lab_pin.sym} 1460 800 0 1 {name=l150 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1680 800 0 0 {name=ML7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 830 0 1 {name=l151 lab=QM}
C {lab_pin.sym} 1660 800 0 0 {name=l152 lab=CLK}
C {lab_pin.sym} 1700 770 0 1 {name=l153 lab=VDDA}
C {lab_pin.sym} 1700 800 0 1 {name=l154 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=ML8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l155 lab=QP}
C {lab_pin.sym} -20 960 0 0 {name=l156 lab=CLK}
C {lab_pin.sym} 20 930 0 1 {name=l157 lab=VDDA}
C {lab_pin.sym} 20 960 0 1 {name=l158 lab=VDDA}
