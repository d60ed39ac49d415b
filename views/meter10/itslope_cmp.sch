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
C {opin.sym} -200 80 0 0 {name=p3 lab=PA}
C {opin.sym} -200 120 0 0 {name=p4 lab=PB}
C {opin.sym} -200 160 0 0 {name=p5 lab=MA}
C {opin.sym} -200 200 0 0 {name=p6 lab=MB}
C {ipin.sym} -200 240 0 0 {name=p7 lab=AZ}
C {ipin.sym} -200 280 0 0 {name=p8 lab=CLK}
C {iopin.sym} -200 320 0 0 {name=p9 lab=IB}
C {iopin.sym} -200 360 0 0 {name=p10 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=SPA_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=PA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=AZ}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=SPA_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l5 lab=PA}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=AZB}
C {lab_pin.sym} 260 -30 0 1 {name=l7 lab=INP}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=SPB_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=PB}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=AZB}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=INP}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=SPB_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l13 lab=PB}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=AZ}
C {lab_pin.sym} 740 -30 0 1 {name=l15 lab=INP}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=SMA_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=MA}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=AZ}
C {lab_pin.sym} 980 30 0 1 {name=l19 lab=INM}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=SMA_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=MA}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=AZB}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=INM}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=SMB_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l25 lab=MB}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=AZB}
C {lab_pin.sym} 1460 30 0 1 {name=l27 lab=INM}
C {lab_pin.sym} 1460 0 0 1 {name=l28 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=SMB_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l29 lab=MB}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=AZ}
C {lab_pin.sym} 1700 -30 0 1 {name=l31 lab=INM}
C {lab_pin.sym} 1700 0 0 1 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l33 lab=AZB}
C {lab_pin.sym} -20 160 0 0 {name=l34 lab=AZ}
C {lab_pin.sym} 20 190 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 20 160 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 240 160 0 0 {name=MI2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 190 0 1 {name=l37 lab=AZB}
C {lab_pin.sym} 220 160 0 0 {name=l38 lab=AZ}
C {lab_pin.sym} 260 130 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 260 160 0 1 {name=l40 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 160 0 0 {name=CAZ1 W=29.24 L=29.24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 480 130 0 0 {name=l41 lab=INP}
C {lab_pin.sym} 480 190 0 0 {name=l42 lab=GP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 160 0 0 {name=CAZ2 W=29.24 L=29.24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l43 lab=INM}
C {lab_pin.sym} 720 190 0 0 {name=l44 lab=GM}
C {sky130_fd_pr/nfet_01v8.sym} 960 160 0 0 {name=MN1 W=10.32 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 130 0 1 {name=l45 lab=OM}
C {lab_pin.sym} 940 160 0 0 {name=l46 lab=GP}
C {lab_pin.sym} 980 190 0 1 {name=l47 lab=TP}
C {lab_pin.sym} 980 160 0 1 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MN2 W=10.32 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l49 lab=OP}
C {lab_pin.sym} 1180 160 0 0 {name=l50 lab=GM}
C {lab_pin.sym} 1220 190 0 1 {name=l51 lab=TP}
C {lab_pin.sym} 1220 160 0 1 {name=l52 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 160 0 0 {name=RL1_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 130 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 1440 190 0 0 {name=l54 lab=RL1_n1}
C {lab_pin.sym} 1420 160 0 0 {name=l55 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 160 0 0 {name=RL1_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 130 0 0 {name=l56 lab=RL1_n1}
C {lab_pin.sym} 1680 190 0 0 {name=l57 lab=RL1_n2}
C {lab_pin.sym} 1660 160 0 0 {name=l58 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 320 0 0 {name=RL1_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l59 lab=RL1_n2}
C {lab_pin.sym} 0 350 0 0 {name=l60 lab=RL1_n3}
C {lab_pin.sym} -20 320 0 0 {name=l61 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 320 0 0 {name=RL1_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 290 0 0 {name=l62 lab=RL1_n3}
C {lab_pin.sym} 240 350 0 0 {name=l63 lab=RL1_n4}
C {lab_pin.sym} 220 320 0 0 {name=l64 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 320 0 0 {name=RL1_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l65 lab=RL1_n4}
C {lab_pin.sym} 480 350 0 0 {name=l66 lab=RL1_n5}
C {lab_pin.sym} 460 320 0 0 {name=l67 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 320 0 0 {name=RL1_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l68 lab=RL1_n5}
C {lab_pin.sym} 720 350 0 0 {name=l69 lab=RL1_n6}
C {lab_pin.sym} 700 320 0 0 {name=l70 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 320 0 0 {name=RL1_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l71 lab=RL1_n6}
C {lab_pin.sym} 960 350 0 0 {name=l72 lab=RL1_n7}
C {lab_pin.sym} 940 320 0 0 {name=l73 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 320 0 0 {name=RL1_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 290 0 0 {name=l74 lab=RL1_n7}
C {lab_pin.sym} 1200 350 0 0 {name=l75 lab=OM}
C {lab_pin.sym} 1180 320 0 0 {name=l76 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 320 0 0 {name=RL2_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 290 0 0 {name=l77 lab=VDDA}
C {lab_pin.sym} 1440 350 0 0 {name=l78 lab=RL2_n1}
C {lab_pin.sym} 1420 320 0 0 {name=l79 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 320 0 0 {name=RL2_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 290 0 0 {name=l80 lab=RL2_n1}
C {lab_pin.sym} 1680 350 0 0 {name=l81 lab=RL2_n2}
C {lab_pin.sym} 1660 320 0 0 {name=l82 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 480 0 0 {name=RL2_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l83 lab=RL2_n2}
C {lab_pin.sym} 0 510 0 0 {name=l84 lab=RL2_n3}
C {lab_pin.sym} -20 480 0 0 {name=l85 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 480 0 0 {name=RL2_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 450 0 0 {name=l86 lab=RL2_n3}
C {lab_pin.sym} 240 510 0 0 {name=l87 lab=RL2_n4}
C {lab_pin.sym} 220 480 0 0 {name=l88 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 480 0 0 {name=RL2_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l89 lab=RL2_n4}
C {lab_pin.sym} 480 510 0 0 {name=l90 lab=RL2_n5}
C {lab_pin.sym} 460 480 0 0 {name=l91 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 480 0 0 {name=RL2_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l92 lab=RL2_n5}
C {lab_pin.sym} 720 510 0 0 {name=l93 lab=RL2_n6}
C {lab_pin.sym} 700 480 0 0 {name=l94 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 480 0 0 {name=RL2_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 450 0 0 {name=l95 lab=RL2_n6}
C {lab_pin.sym} 960 510 0 0 {name=l96 lab=RL2_n7}
C {lab_pin.sym} 940 480 0 0 {name=l97 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 480 0 0 {name=RL2_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 450 0 0 {name=l98 lab=RL2_n7}
C {lab_pin.sym} 1200 510 0 0 {name=l99 lab=OP}
C {lab_pin.sym} 1180 480 0 0 {name=l100 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1440 480 0 0 {name=MN5 W=0.42 L=2.0 nf=1 mult=17 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l101 lab=TP}
C {lab_pin.sym} 1420 480 0 0 {name=l102 lab=IB}
C {lab_pin.sym} 1460 510 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 1460 480 0 1 {name=l104 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=MN6 W=0.42 L=2.0 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l105 lab=IB}
C {lab_pin.sym} 1660 480 0 0 {name=l106 lab=IB}
C {lab_pin.sym} 1700 510 0 1 {name=l107 lab=VSSA}
C {lab_pin.sym} 1700 480 0 1 {name=l108 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=CL1 W=10.9 L=10.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l109 lab=OM}
C {lab_pin.sym} 0 670 0 0 {name=l110 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 640 0 0 {name=CL2 W=10.9 L=10.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 610 0 0 {name=l111 lab=OP}
C {lab_pin.sym} 240 670 0 0 {name=l112 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 480 640 0 0 {name=SAZ1 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 610 0 1 {name=l113 lab=GP}
C {lab_pin.sym} 460 640 0 0 {name=l114 lab=AZ}
C {lab_pin.sym} 500 670 0 1 {name=l115 lab=OM}
C {lab_pin.sym} 500 640 0 1 {name=l116 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 720 640 0 0 {name=SAZ2 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 610 0 1 {name=l117 lab=GM}
C {lab_pin.sym} 700 640 0 0 {name=l118 lab=AZ}
C {lab_pin.sym} 740 670 0 1 {name=l119 lab=OP}
C {lab_pin.sym} 740 640 0 1 {name=l120 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 960 640 0 0 {name=ML9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 610 0 1 {name=l121 lab=TL}
C {lab_pin.sym} 940 640 0 0 {name=l122 lab=CLK}
C {lab_pin.sym} 980 670 0 1 {name=l123 lab=VSSA}
C {lab_pin.sym} 980 640 0 1 {name=l124 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=ML1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l125 lab=XM}
C {lab_pin.sym} 1180 640 0 0 {name=l126 lab=OM}
C {lab_pin.sym} 1220 670 0 1 {name=l127 lab=TL}
C {lab_pin.sym} 1220 640 0 1 {name=l128 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1440 640 0 0 {name=ML2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 610 0 1 {name=l129 lab=XP}
C {lab_pin.sym} 1420 640 0 0 {name=l130 lab=OP}
C {lab_pin.sym} 1460 670 0 1 {name=l131 lab=TL}
C {lab_pin.sym} 1460 640 0 1 {name=l132 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=ML3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l133 lab=QM}
C {lab_pin.sym} 1660 640 0 0 {name=l134 lab=QP}
C {lab_pin.sym} 1700 670 0 1 {name=l135 lab=XM}
C {lab_pin.sym} 1700 640 0 1 {name=l136 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=ML4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l137 lab=QP}
C {lab_pin.sym} -20 800 0 0 {name=l138 lab=QM}
C {lab_pin.sym} 20 830 0 1 {name=l139 lab=XP}
C {lab_pin.sym} 20 800 0 1 {name=l140 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 240 800 0 0 {name=ML5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 830 0 1 {name=l141 lab=QM}
C {lab_pin.sym} 220 800 0 0 {name=l142 lab=QP}
C {lab_pin.sym} 260 770 0 1 {name=l143 lab=VDDA}
C {lab_pin.sym} 260 800 0 1 {name=l144 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 480 800 0 0 {name=ML6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 830 0 1 {name=l145 lab=QP}
C {lab_pin.sym} 460 800 0 0 {name=l146 lab=QM}
C {lab_pin.sym} 500 770 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 500 800 0 1 {name=l148 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=ML7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 830 0 1 {name=l149 lab=QM}
C {lab_pin.sym} 700 800 0 0 {name=l150 lab=CLK}
C {lab_pin.sym} 740 770 0 1 {name=l151 lab=VDDA}
C {lab_pin.sym} 740 800 0 1 {name=l152 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 960 800 0 0 {name=ML8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 830 0 1 {name=l153 lab=QP}
C {lab_pin.sym} 940 800 0 0 {name=l154 lab=CLK}
C {lab_pin.sym} 980 770 0 1 {name=l155 lab=VDDA}
C {lab_pin.sym} 980 800 0 1 {name=l156 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MS1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l157 lab=OUT}
C {lab_pin.sym} 1180 800 0 0 {name=l158 lab=QM}
C {lab_pin.sym} 1220 830 0 1 {name=l159 lab=NS1}
C {lab_pin.sym} 1220 800 0 1 {name=l160 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1440 800 0 0 {name=MS2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l161 lab=NS1}
C {lab_pin.sym} 1420 800 0 0 {name=l162 lab=QB}
C {lab_pin.sym} 1460 830 0 1 {name=l163 lab=VSSA}
C {lab_pin.sym} 1460 800 0 1 {name=l164 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1680 800 0 0 {name=MS3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 830 0 1 {name=l165 lab=OUT}
C {lab_pin.sym} 1660 800 0 0 {name=l166 lab=QM}
C {lab_pin.sym} 1700 770 0 1 {name=l167 lab=VDDA}
C {lab_pin.sym} 1700 800 0 1 {name=l168 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MS4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l169 lab=OUT}
C {lab_pin.sym} -20 960 0 0 {name=l170 lab=QB}
C {lab_pin.sym} 20 930 0 1 {name=l171 lab=VDDA}
C {lab_pin.sym} 20 960 0 1 {name=l172 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 240 960 0 0 {name=MS5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 930 0 1 {name=l173 lab=QB}
C {lab_pin.sym} 220 960 0 0 {name=l174 lab=QP}
C {lab_pin.sym} 260 990 0 1 {name=l175 lab=NS2}
C {lab_pin.sym} 260 960 0 1 {name=l176 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 480 960 0 0 {name=MS6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l177 lab=NS2}
C {lab_pin.sym} 460 960 0 0 {name=l178 lab=OUT}
C {lab_pin.sym} 500 990 0 1 {name=l179 lab=VSSA}
C {lab_pin.sym} 500 960 0 1 {name=l180 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 720 960 0 0 {name=MS7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 990 0 1 {name=l181 lab=QB}
C {lab_pin.sym} 700 960 0 0 {name=l182 lab=QP}
C {lab_pin.sym} 740 930 0 1 {name=l183 lab=VDDA}
C {lab_pin.sym} 740 960 0 1 {name=l184 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 960 960 0 0 {name=MS8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 990 0 1 {name=l185 lab=QB}
C {lab_pin.sym} 940 960 0 0 {name=l186 lab=OUT}
C {lab_pin.sym} 980 930 0 1 {name=l187 lab=VDDA}
C {lab_pin.sym} 980 960 0 1 {name=l188 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=DUM_MN1_MN2 W=10.32 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l189 lab=VSSA}
C {lab_pin.sym} 1180 960 0 0 {name=l190 lab=VSSA}
C {lab_pin.sym} 1220 990 0 1 {name=l191 lab=VSSA}
C {lab_pin.sym} 1220 960 0 1 {name=l192 lab=VSSA}
