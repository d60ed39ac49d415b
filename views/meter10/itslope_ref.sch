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
C {iopin.sym} -200 80 0 0 {name=p3 lab=PG}
C {opin.sym} -200 120 0 0 {name=p4 lab=IO1}
C {opin.sym} -200 160 0 0 {name=p5 lab=IO2}
C {opin.sym} -200 200 0 0 {name=p6 lab=IO3}
C {opin.sym} -200 240 0 0 {name=p7 lab=IO4}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=A1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MP2 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l5 lab=B1}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 260 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 0 0 0 {name=RSA_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=A1}
C {lab_pin.sym} 480 30 0 0 {name=l10 lab=RSA_n1}
C {lab_pin.sym} 460 0 0 0 {name=l11 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 0 0 0 {name=RSA_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l12 lab=RSA_n1}
C {lab_pin.sym} 720 30 0 0 {name=l13 lab=RSA_n2}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 0 0 0 {name=RSA_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l15 lab=RSA_n2}
C {lab_pin.sym} 960 30 0 0 {name=l16 lab=RSA_n3}
C {lab_pin.sym} 940 0 0 0 {name=l17 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 0 0 0 {name=RSA_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l18 lab=RSA_n3}
C {lab_pin.sym} 1200 30 0 0 {name=l19 lab=RSA_n4}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 0 0 0 {name=RSA_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l21 lab=RSA_n4}
C {lab_pin.sym} 1440 30 0 0 {name=l22 lab=RSA_n5}
C {lab_pin.sym} 1420 0 0 0 {name=l23 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 0 0 0 {name=RSA_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l24 lab=RSA_n5}
C {lab_pin.sym} 1680 30 0 0 {name=l25 lab=RSA_n6}
C {lab_pin.sym} 1660 0 0 0 {name=l26 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 160 0 0 {name=RSA_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l27 lab=RSA_n6}
C {lab_pin.sym} 0 190 0 0 {name=l28 lab=RSA_n7}
C {lab_pin.sym} -20 160 0 0 {name=l29 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 160 0 0 {name=RSA_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 130 0 0 {name=l30 lab=RSA_n7}
C {lab_pin.sym} 240 190 0 0 {name=l31 lab=RSA_n8}
C {lab_pin.sym} 220 160 0 0 {name=l32 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 160 0 0 {name=RSA_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 130 0 0 {name=l33 lab=RSA_n8}
C {lab_pin.sym} 480 190 0 0 {name=l34 lab=RSA_n9}
C {lab_pin.sym} 460 160 0 0 {name=l35 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 160 0 0 {name=RSA_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l36 lab=RSA_n9}
C {lab_pin.sym} 720 190 0 0 {name=l37 lab=RSA_n10}
C {lab_pin.sym} 700 160 0 0 {name=l38 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 160 0 0 {name=RSA_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 130 0 0 {name=l39 lab=RSA_n10}
C {lab_pin.sym} 960 190 0 0 {name=l40 lab=RSA_n11}
C {lab_pin.sym} 940 160 0 0 {name=l41 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 160 0 0 {name=RSA_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l42 lab=RSA_n11}
C {lab_pin.sym} 1200 190 0 0 {name=l43 lab=RSA_n12}
C {lab_pin.sym} 1180 160 0 0 {name=l44 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 160 0 0 {name=RSA_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 130 0 0 {name=l45 lab=RSA_n12}
C {lab_pin.sym} 1440 190 0 0 {name=l46 lab=RSA_n13}
C {lab_pin.sym} 1420 160 0 0 {name=l47 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 160 0 0 {name=RSA_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 130 0 0 {name=l48 lab=RSA_n13}
C {lab_pin.sym} 1680 190 0 0 {name=l49 lab=RSA_n14}
C {lab_pin.sym} 1660 160 0 0 {name=l50 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 320 0 0 {name=RSA_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l51 lab=RSA_n14}
C {lab_pin.sym} 0 350 0 0 {name=l52 lab=RSA_n15}
C {lab_pin.sym} -20 320 0 0 {name=l53 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 320 0 0 {name=RSA_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 290 0 0 {name=l54 lab=RSA_n15}
C {lab_pin.sym} 240 350 0 0 {name=l55 lab=RSA_n16}
C {lab_pin.sym} 220 320 0 0 {name=l56 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 320 0 0 {name=RSA_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l57 lab=RSA_n16}
C {lab_pin.sym} 480 350 0 0 {name=l58 lab=RSA_n17}
C {lab_pin.sym} 460 320 0 0 {name=l59 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 320 0 0 {name=RSA_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l60 lab=RSA_n17}
C {lab_pin.sym} 720 350 0 0 {name=l61 lab=RSA_n18}
C {lab_pin.sym} 700 320 0 0 {name=l62 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 320 0 0 {name=RSA_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l63 lab=RSA_n18}
C {lab_pin.sym} 960 350 0 0 {name=l64 lab=RSA_n19}
C {lab_pin.sym} 940 320 0 0 {name=l65 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 320 0 0 {name=RSA_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 290 0 0 {name=l66 lab=RSA_n19}
C {lab_pin.sym} 1200 350 0 0 {name=l67 lab=A}
C {lab_pin.sym} 1180 320 0 0 {name=l68 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 320 0 0 {name=RSB_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 290 0 0 {name=l69 lab=B1}
C {lab_pin.sym} 1440 350 0 0 {name=l70 lab=RSB_n1}
C {lab_pin.sym} 1420 320 0 0 {name=l71 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 320 0 0 {name=RSB_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 290 0 0 {name=l72 lab=RSB_n1}
C {lab_pin.sym} 1680 350 0 0 {name=l73 lab=RSB_n2}
C {lab_pin.sym} 1660 320 0 0 {name=l74 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 480 0 0 {name=RSB_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l75 lab=RSB_n2}
C {lab_pin.sym} 0 510 0 0 {name=l76 lab=RSB_n3}
C {lab_pin.sym} -20 480 0 0 {name=l77 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 480 0 0 {name=RSB_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 450 0 0 {name=l78 lab=RSB_n3}
C {lab_pin.sym} 240 510 0 0 {name=l79 lab=RSB_n4}
C {lab_pin.sym} 220 480 0 0 {name=l80 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 480 0 0 {name=RSB_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l81 lab=RSB_n4}
C {lab_pin.sym} 480 510 0 0 {name=l82 lab=RSB_n5}
C {lab_pin.sym} 460 480 0 0 {name=l83 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 480 0 0 {name=RSB_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l84 lab=RSB_n5}
C {lab_pin.sym} 720 510 0 0 {name=l85 lab=RSB_n6}
C {lab_pin.sym} 700 480 0 0 {name=l86 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 480 0 0 {name=RSB_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 450 0 0 {name=l87 lab=RSB_n6}
C {lab_pin.sym} 960 510 0 0 {name=l88 lab=RSB_n7}
C {lab_pin.sym} 940 480 0 0 {name=l89 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 480 0 0 {name=RSB_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 450 0 0 {name=l90 lab=RSB_n7}
C {lab_pin.sym} 1200 510 0 0 {name=l91 lab=RSB_n8}
C {lab_pin.sym} 1180 480 0 0 {name=l92 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 480 0 0 {name=RSB_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 450 0 0 {name=l93 lab=RSB_n8}
C {lab_pin.sym} 1440 510 0 0 {name=l94 lab=RSB_n9}
C {lab_pin.sym} 1420 480 0 0 {name=l95 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 480 0 0 {name=RSB_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 450 0 0 {name=l96 lab=RSB_n9}
C {lab_pin.sym} 1680 510 0 0 {name=l97 lab=RSB_n10}
C {lab_pin.sym} 1660 480 0 0 {name=l98 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 640 0 0 {name=RSB_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l99 lab=RSB_n10}
C {lab_pin.sym} 0 670 0 0 {name=l100 lab=RSB_n11}
C {lab_pin.sym} -20 640 0 0 {name=l101 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 640 0 0 {name=RSB_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 610 0 0 {name=l102 lab=RSB_n11}
C {lab_pin.sym} 240 670 0 0 {name=l103 lab=RSB_n12}
C {lab_pin.sym} 220 640 0 0 {name=l104 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 640 0 0 {name=RSB_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 610 0 0 {name=l105 lab=RSB_n12}
C {lab_pin.sym} 480 670 0 0 {name=l106 lab=RSB_n13}
C {lab_pin.sym} 460 640 0 0 {name=l107 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 640 0 0 {name=RSB_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l108 lab=RSB_n13}
C {lab_pin.sym} 720 670 0 0 {name=l109 lab=RSB_n14}
C {lab_pin.sym} 700 640 0 0 {name=l110 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 640 0 0 {name=RSB_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 610 0 0 {name=l111 lab=RSB_n14}
C {lab_pin.sym} 960 670 0 0 {name=l112 lab=RSB_n15}
C {lab_pin.sym} 940 640 0 0 {name=l113 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 640 0 0 {name=RSB_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 610 0 0 {name=l114 lab=RSB_n15}
C {lab_pin.sym} 1200 670 0 0 {name=l115 lab=RSB_n16}
C {lab_pin.sym} 1180 640 0 0 {name=l116 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 640 0 0 {name=RSB_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 610 0 0 {name=l117 lab=RSB_n16}
C {lab_pin.sym} 1440 670 0 0 {name=l118 lab=RSB_n17}
C {lab_pin.sym} 1420 640 0 0 {name=l119 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 640 0 0 {name=RSB_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 610 0 0 {name=l120 lab=RSB_n17}
C {lab_pin.sym} 1680 670 0 0 {name=l121 lab=RSB_n18}
C {lab_pin.sym} 1660 640 0 0 {name=l122 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 800 0 0 {name=RSB_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l123 lab=RSB_n18}
C {lab_pin.sym} 0 830 0 0 {name=l124 lab=RSB_n19}
C {lab_pin.sym} -20 800 0 0 {name=l125 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 800 0 0 {name=RSB_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l126 lab=RSB_n19}
C {lab_pin.sym} 240 830 0 0 {name=l127 lab=B}
C {lab_pin.sym} 220 800 0 0 {name=l128 lab=VSSA}
C {sky130_fd_pr/pnp_05v5.sym} 480 800 0 0 {name=Q1 m=1 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 500 830 0 1 {name=l129 lab=VSSA}
C {lab_pin.sym} 460 800 0 0 {name=l130 lab=VSSA}
C {lab_pin.sym} 500 770 0 1 {name=l131 lab=A}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 800 0 0 {name=R1_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l132 lab=B}
C {lab_pin.sym} 720 830 0 0 {name=l133 lab=R1_n1}
C {lab_pin.sym} 700 800 0 0 {name=l134 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 800 0 0 {name=R1_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=l135 lab=R1_n1}
C {lab_pin.sym} 960 830 0 0 {name=l136 lab=R1_n2}
C {lab_pin.sym} 940 800 0 0 {name=l137 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 800 0 0 {name=R1_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l138 lab=R1_n2}
C {lab_pin.sym} 1200 830 0 0 {name=l139 lab=R1_n3}
C {lab_pin.sym} 1180 800 0 0 {name=l140 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 800 0 0 {name=R1_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 770 0 0 {name=l141 lab=R1_n3}
C {lab_pin.sym} 1440 830 0 0 {name=l142 lab=R1_n4}
C {lab_pin.sym} 1420 800 0 0 {name=l143 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 800 0 0 {name=R1_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 770 0 0 {name=l144 lab=R1_n4}
C {lab_pin.sym} 1680 830 0 0 {name=l145 lab=E2}
C {lab_pin.sym} 1660 800 0 0 {name=l146 lab=VSSA}
C {sky130_fd_pr/pnp_05v5.sym} 0 960 0 0 {name=Q2 m=8 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l147 lab=VSSA}
C {lab_pin.sym} -20 960 0 0 {name=l148 lab=VSSA}
C {lab_pin.sym} 20 930 0 1 {name=l149 lab=E2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 960 0 0 {name=R2A_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 930 0 0 {name=l150 lab=A}
C {lab_pin.sym} 240 990 0 0 {name=l151 lab=R2A_n1}
C {lab_pin.sym} 220 960 0 0 {name=l152 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 960 0 0 {name=R2A_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 930 0 0 {name=l153 lab=R2A_n1}
C {lab_pin.sym} 480 990 0 0 {name=l154 lab=R2A_n2}
C {lab_pin.sym} 460 960 0 0 {name=l155 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 960 0 0 {name=R2A_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 930 0 0 {name=l156 lab=R2A_n2}
C {lab_pin.sym} 720 990 0 0 {name=l157 lab=R2A_n3}
C {lab_pin.sym} 700 960 0 0 {name=l158 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 960 0 0 {name=R2A_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 930 0 0 {name=l159 lab=R2A_n3}
C {lab_pin.sym} 960 990 0 0 {name=l160 lab=R2A_n4}
C {lab_pin.sym} 940 960 0 0 {name=l161 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 960 0 0 {name=R2A_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 930 0 0 {name=l162 lab=R2A_n4}
C {lab_pin.sym} 1200 990 0 0 {name=l163 lab=R2A_n5}
C {lab_pin.sym} 1180 960 0 0 {name=l164 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 960 0 0 {name=R2A_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 930 0 0 {name=l165 lab=R2A_n5}
C {lab_pin.sym} 1440 990 0 0 {name=l166 lab=R2A_n6}
C {lab_pin.sym} 1420 960 0 0 {name=l167 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 960 0 0 {name=R2A_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 930 0 0 {name=l168 lab=R2A_n6}
C {lab_pin.sym} 1680 990 0 0 {name=l169 lab=R2A_n7}
C {lab_pin.sym} 1660 960 0 0 {name=l170 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1120 0 0 {name=R2A_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l171 lab=R2A_n7}
C {lab_pin.sym} 0 1150 0 0 {name=l172 lab=R2A_n8}
C {lab_pin.sym} -20 1120 0 0 {name=l173 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 1120 0 0 {name=R2A_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 1090 0 0 {name=l174 lab=R2A_n8}
C {lab_pin.sym} 240 1150 0 0 {name=l175 lab=R2A_n9}
C {lab_pin.sym} 220 1120 0 0 {name=l176 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1120 0 0 {name=R2A_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1090 0 0 {name=l177 lab=R2A_n9}
C {lab_pin.sym} 480 1150 0 0 {name=l178 lab=R2A_n10}
C {lab_pin.sym} 460 1120 0 0 {name=l179 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 1120 0 0 {name=R2A_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 1090 0 0 {name=l180 lab=R2A_n10}
C {lab_pin.sym} 720 1150 0 0 {name=l181 lab=R2A_n11}
C {lab_pin.sym} 700 1120 0 0 {name=l182 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 1120 0 0 {name=R2A_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 1090 0 0 {name=l183 lab=R2A_n11}
C {lab_pin.sym} 960 1150 0 0 {name=l184 lab=R2A_n12}
C {lab_pin.sym} 940 1120 0 0 {name=l185 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1120 0 0 {name=R2A_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 1090 0 0 {name=l186 lab=R2A_n12}
C {lab_pin.sym} 1200 1150 0 0 {name=l187 lab=R2A_n13}
C {lab_pin.sym} 1180 1120 0 0 {name=l188 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 1120 0 0 {name=R2A_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 1090 0 0 {name=l189 lab=R2A_n13}
C {lab_pin.sym} 1440 1150 0 0 {name=l190 lab=R2A_n14}
C {lab_pin.sym} 1420 1120 0 0 {name=l191 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1120 0 0 {name=R2A_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 1090 0 0 {name=l192 lab=R2A_n14}
C {lab_pin.sym} 1680 1150 0 0 {name=l193 lab=R2A_n15}
C {lab_pin.sym} 1660 1120 0 0 {name=l194 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1280 0 0 {name=R2A_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l195 lab=R2A_n15}
C {lab_pin.sym} 0 1310 0 0 {name=l196 lab=R2A_n16}
C {lab_pin.sym} -20 1280 0 0 {name=l197 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 1280 0 0 {name=R2A_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 1250 0 0 {name=l198 lab=R2A_n16}
C {lab_pin.sym} 240 1310 0 0 {name=l199 lab=R2A_n17}
C {lab_pin.sym} 220 1280 0 0 {name=l200 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1280 0 0 {name=R2A_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1250 0 0 {name=l201 lab=R2A_n17}
C {lab_pin.sym} 480 1310 0 0 {name=l202 lab=R2A_n18}
C {lab_pin.sym} 460 1280 0 0 {name=l203 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 1280 0 0 {name=R2A_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 1250 0 0 {name=l204 lab=R2A_n18}
C {lab_pin.sym} 720 1310 0 0 {name=l205 lab=R2A_n19}
C {lab_pin.sym} 700 1280 0 0 {name=l206 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 1280 0 0 {name=R2A_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 1250 0 0 {name=l207 lab=R2A_n19}
C {lab_pin.sym} 960 1310 0 0 {name=l208 lab=R2A_n20}
C {lab_pin.sym} 940 1280 0 0 {name=l209 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1280 0 0 {name=R2A_21 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 1250 0 0 {name=l210 lab=R2A_n20}
C {lab_pin.sym} 1200 1310 0 0 {name=l211 lab=R2A_n21}
C {lab_pin.sym} 1180 1280 0 0 {name=l212 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 1280 0 0 {name=R2A_22 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 1250 0 0 {name=l213 lab=R2A_n21}
C {lab_pin.sym} 1440 1310 0 0 {name=l214 lab=R2A_n22}
C {lab_pin.sym} 1420 1280 0 0 {name=l215 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1280 0 0 {name=R2A_23 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 1250 0 0 {name=l216 lab=R2A_n22}
C {lab_pin.sym} 1680 1310 0 0 {name=l217 lab=R2A_n23}
C {lab_pin.sym} 1660 1280 0 0 {name=l218 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1440 0 0 {name=R2A_24 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l219 lab=R2A_n23}
C {lab_pin.sym} 0 1470 0 0 {name=l220 lab=R2A_n24}
C {lab_pin.sym} -20 1440 0 0 {name=l221 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 1440 0 0 {name=R2A_25 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 1410 0 0 {name=l222 lab=R2A_n24}
C {lab_pin.sym} 240 1470 0 0 {name=l223 lab=R2A_n25}
C {lab_pin.sym} 220 1440 0 0 {name=l224 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1440 0 0 {name=R2A_26 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1410 0 0 {name=l225 lab=R2A_n25}
C {lab_pin.sym} 480 1470 0 0 {name=l226 lab=R2A_n26}
C {lab_pin.sym} 460 1440 0 0 {name=l227 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 1440 0 0 {name=R2A_27 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 1410 0 0 {name=l228 lab=R2A_n26}
C {lab_pin.sym} 720 1470 0 0 {name=l229 lab=R2A_n27}
C {lab_pin.sym} 700 1440 0 0 {name=l230 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 1440 0 0 {name=R2A_28 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 1410 0 0 {name=l231 lab=R2A_n27}
C {lab_pin.sym} 960 1470 0 0 {name=l232 lab=R2A_n28}
C {lab_pin.sym} 940 1440 0 0 {name=l233 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1440 0 0 {name=R2A_29 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 1410 0 0 {name=l234 lab=R2A_n28}
C {lab_pin.sym} 1200 1470 0 0 {name=l235 lab=R2A_n29}
C {lab_pin.sym} 1180 1440 0 0 {name=l236 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 1440 0 0 {name=R2A_30 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 1410 0 0 {name=l237 lab=R2A_n29}
C {lab_pin.sym} 1440 1470 0 0 {name=l238 lab=R2A_n30}
C {lab_pin.sym} 1420 1440 0 0 {name=l239 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1440 0 0 {name=R2A_31 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 1410 0 0 {name=l240 lab=R2A_n30}
C {lab_pin.sym} 1680 1470 0 0 {name=l241 lab=R2A_n31}
C {lab_pin.sym} 1660 1440 0 0 {name=l242 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1600 0 0 {name=R2A_32 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l243 lab=R2A_n31}
C {lab_pin.sym} 0 1630 0 0 {name=l244 lab=R2A_n32}
C {lab_pin.sym} -20 1600 0 0 {name=l245 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 1600 0 0 {name=R2A_33 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 1570 0 0 {name=l246 lab=R2A_n32}
C {lab_pin.sym} 240 1630 0 0 {name=l247 lab=R2A_n33}
C {lab_pin.sym} 220 1600 0 0 {name=l248 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1600 0 0 {name=R2A_34 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1570 0 0 {name=l249 lab=R2A_n33}
C {lab_pin.sym} 480 1630 0 0 {name=l250 lab=R2A_n34}
C {lab_pin.sym} 460 1600 0 0 {name=l251 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 1600 0 0 {name=R2A_35 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l252 lab=R2A_n34}
C {lab_pin.sym} 720 1630 0 0 {name=l253 lab=R2A_n35}
C {lab_pin.sym} 700 1600 0 0 {name=l254 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 1600 0 0 {name=R2A_36 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 1570 0 0 {name=l255 lab=R2A_n35}
C {lab_pin.sym} 960 1630 0 0 {name=l256 lab=R2A_n36}
C {lab_pin.sym} 940 1600 0 0 {name=l257 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1600 0 0 {name=R2A_37 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l258 lab=R2A_n36}
C {lab_pin.sym} 1200 1630 0 0 {name=l259 lab=R2A_n37}
C {lab_pin.sym} 1180 1600 0 0 {name=l260 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 1600 0 0 {name=R2A_38 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 1570 0 0 {name=l261 lab=R2A_n37}
C {lab_pin.sym} 1440 1630 0 0 {name=l262 lab=R2A_n38}
C {lab_pin.sym} 1420 1600 0 0 {name=l263 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1600 0 0 {name=R2A_39 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 1570 0 0 {name=l264 lab=R2A_n38}
C {lab_pin.sym} 1680 1630 0 0 {name=l265 lab=R2A_n39}
C {lab_pin.sym} 1660 1600 0 0 {name=l266 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1760 0 0 {name=R2A_40 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l267 lab=R2A_n39}
C {lab_pin.sym} 0 1790 0 0 {name=l268 lab=R2A_n40}
C {lab_pin.sym} -20 1760 0 0 {name=l269 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 1760 0 0 {name=R2A_41 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 1730 0 0 {name=l270 lab=R2A_n40}
C {lab_pin.sym} 240 1790 0 0 {name=l271 lab=R2A_n41}
C {lab_pin.sym} 220 1760 0 0 {name=l272 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1760 0 0 {name=R2A_42 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1730 0 0 {name=l273 lab=R2A_n41}
C {lab_pin.sym} 480 1790 0 0 {name=l274 lab=R2A_n42}
C {lab_pin.sym} 460 1760 0 0 {name=l275 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 1760 0 0 {name=R2A_43 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 1730 0 0 {name=l276 lab=R2A_n42}
C {lab_pin.sym} 720 1790 0 0 {name=l277 lab=R2A_n43}
C {lab_pin.sym} 700 1760 0 0 {name=l278 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 1760 0 0 {name=R2A_44 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 1730 0 0 {name=l279 lab=R2A_n43}
C {lab_pin.sym} 960 1790 0 0 {name=l280 lab=R2A_n44}
C {lab_pin.sym} 940 1760 0 0 {name=l281 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1760 0 0 {name=R2A_45 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 1730 0 0 {name=l282 lab=R2A_n44}
C {lab_pin.sym} 1200 1790 0 0 {name=l283 lab=R2A_n45}
C {lab_pin.sym} 1180 1760 0 0 {name=l284 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 1760 0 0 {name=R2A_46 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 1730 0 0 {name=l285 lab=R2A_n45}
C {lab_pin.sym} 1440 1790 0 0 {name=l286 lab=R2A_n46}
C {lab_pin.sym} 1420 1760 0 0 {name=l287 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1760 0 0 {name=R2A_47 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 1730 0 0 {name=l288 lab=R2A_n46}
C {lab_pin.sym} 1680 1790 0 0 {name=l289 lab=R2A_n47}
C {lab_pin.sym} 1660 1760 0 0 {name=l290 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1920 0 0 {name=R2A_48 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 1890 0 0 {name=l291 lab=R2A_n47}
C {lab_pin.sym} 0 1950 0 0 {name=l292 lab=R2A_n48}
C {lab_pin.sym} -20 1920 0 0 {name=l293 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 1920 0 0 {name=R2A_49 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 1890 0 0 {name=l294 lab=R2A_n48}
C {lab_pin.sym} 240 1950 0 0 {name=l295 lab=R2A_n49}
C {lab_pin.sym} 220 1920 0 0 {name=l296 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1920 0 0 {name=R2A_50 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1890 0 0 {name=l297 lab=R2A_n49}
C {lab_pin.sym} 480 1950 0 0 {name=l298 lab=R2A_n50}
C {lab_pin.sym} 460 1920 0 0 {name=l299 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 1920 0 0 {name=R2A_51 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 1890 0 0 {name=l300 lab=R2A_n50}
C {lab_pin.sym} 720 1950 0 0 {name=l301 lab=R2A_n51}
C {lab_pin.sym} 700 1920 0 0 {name=l302 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 1920 0 0 {name=R2A_52 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 1890 0 0 {name=l303 lab=R2A_n51}
C {lab_pin.sym} 960 1950 0 0 {name=l304 lab=R2A_n52}
C {lab_pin.sym} 940 1920 0 0 {name=l305 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 1920 0 0 {name=R2A_53 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 1890 0 0 {name=l306 lab=R2A_n52}
C {lab_pin.sym} 1200 1950 0 0 {name=l307 lab=VSSA}
C {lab_pin.sym} 1180 1920 0 0 {name=l308 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 1920 0 0 {name=R2B_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 1890 0 0 {name=l309 lab=B}
C {lab_pin.sym} 1440 1950 0 0 {name=l310 lab=R2B_n1}
C {lab_pin.sym} 1420 1920 0 0 {name=l311 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1920 0 0 {name=R2B_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 1890 0 0 {name=l312 lab=R2B_n1}
C {lab_pin.sym} 1680 1950 0 0 {name=l313 lab=R2B_n2}
C {lab_pin.sym} 1660 1920 0 0 {name=l314 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2080 0 0 {name=R2B_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l315 lab=R2B_n2}
C {lab_pin.sym} 0 2110 0 0 {name=l316 lab=R2B_n3}
C {lab_pin.sym} -20 2080 0 0 {name=l317 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 2080 0 0 {name=R2B_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 2050 0 0 {name=l318 lab=R2B_n3}
C {lab_pin.sym} 240 2110 0 0 {name=l319 lab=R2B_n4}
C {lab_pin.sym} 220 2080 0 0 {name=l320 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 2080 0 0 {name=R2B_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 2050 0 0 {name=l321 lab=R2B_n4}
C {lab_pin.sym} 480 2110 0 0 {name=l322 lab=R2B_n5}
C {lab_pin.sym} 460 2080 0 0 {name=l323 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 2080 0 0 {name=R2B_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 2050 0 0 {name=l324 lab=R2B_n5}
C {lab_pin.sym} 720 2110 0 0 {name=l325 lab=R2B_n6}
C {lab_pin.sym} 700 2080 0 0 {name=l326 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 2080 0 0 {name=R2B_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 2050 0 0 {name=l327 lab=R2B_n6}
C {lab_pin.sym} 960 2110 0 0 {name=l328 lab=R2B_n7}
C {lab_pin.sym} 940 2080 0 0 {name=l329 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 2080 0 0 {name=R2B_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 2050 0 0 {name=l330 lab=R2B_n7}
C {lab_pin.sym} 1200 2110 0 0 {name=l331 lab=R2B_n8}
C {lab_pin.sym} 1180 2080 0 0 {name=l332 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 2080 0 0 {name=R2B_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 2050 0 0 {name=l333 lab=R2B_n8}
C {lab_pin.sym} 1440 2110 0 0 {name=l334 lab=R2B_n9}
C {lab_pin.sym} 1420 2080 0 0 {name=l335 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 2080 0 0 {name=R2B_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 2050 0 0 {name=l336 lab=R2B_n9}
C {lab_pin.sym} 1680 2110 0 0 {name=l337 lab=R2B_n10}
C {lab_pin.sym} 1660 2080 0 0 {name=l338 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2240 0 0 {name=R2B_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 2210 0 0 {name=l339 lab=R2B_n10}
C {lab_pin.sym} 0 2270 0 0 {name=l340 lab=R2B_n11}
C {lab_pin.sym} -20 2240 0 0 {name=l341 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 2240 0 0 {name=R2B_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 2210 0 0 {name=l342 lab=R2B_n11}
C {lab_pin.sym} 240 2270 0 0 {name=l343 lab=R2B_n12}
C {lab_pin.sym} 220 2240 0 0 {name=l344 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 2240 0 0 {name=R2B_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 2210 0 0 {name=l345 lab=R2B_n12}
C {lab_pin.sym} 480 2270 0 0 {name=l346 lab=R2B_n13}
C {lab_pin.sym} 460 2240 0 0 {name=l347 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 2240 0 0 {name=R2B_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 2210 0 0 {name=l348 lab=R2B_n13}
C {lab_pin.sym} 720 2270 0 0 {name=l349 lab=R2B_n14}
C {lab_pin.sym} 700 2240 0 0 {name=l350 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 2240 0 0 {name=R2B_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 2210 0 0 {name=l351 lab=R2B_n14}
C {lab_pin.sym} 960 2270 0 0 {name=l352 lab=R2B_n15}
C {lab_pin.sym} 940 2240 0 0 {name=l353 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 2240 0 0 {name=R2B_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 2210 0 0 {name=l354 lab=R2B_n15}
C {lab_pin.sym} 1200 2270 0 0 {name=l355 lab=R2B_n16}
C {lab_pin.sym} 1180 2240 0 0 {name=l356 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 2240 0 0 {name=R2B_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 2210 0 0 {name=l357 lab=R2B_n16}
C {lab_pin.sym} 1440 2270 0 0 {name=l358 lab=R2B_n17}
C {lab_pin.sym} 1420 2240 0 0 {name=l359 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 2240 0 0 {name=R2B_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 2210 0 0 {name=l360 lab=R2B_n17}
C {lab_pin.sym} 1680 2270 0 0 {name=l361 lab=R2B_n18}
C {lab_pin.sym} 1660 2240 0 0 {name=l362 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2400 0 0 {name=R2B_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l363 lab=R2B_n18}
C {lab_pin.sym} 0 2430 0 0 {name=l364 lab=R2B_n19}
C {lab_pin.sym} -20 2400 0 0 {name=l365 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 2400 0 0 {name=R2B_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 2370 0 0 {name=l366 lab=R2B_n19}
C {lab_pin.sym} 240 2430 0 0 {name=l367 lab=R2B_n20}
C {lab_pin.sym} 220 2400 0 0 {name=l368 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 2400 0 0 {name=R2B_21 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 2370 0 0 {name=l369 lab=R2B_n20}
C {lab_pin.sym} 480 2430 0 0 {name=l370 lab=R2B_n21}
C {lab_pin.sym} 460 2400 0 0 {name=l371 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 2400 0 0 {name=R2B_22 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 2370 0 0 {name=l372 lab=R2B_n21}
C {lab_pin.sym} 720 2430 0 0 {name=l373 lab=R2B_n22}
C {lab_pin.sym} 700 2400 0 0 {name=l374 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 2400 0 0 {name=R2B_23 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 2370 0 0 {name=l375 lab=R2B_n22}
C {lab_pin.sym} 960 2430 0 0 {name=l376 lab=R2B_n23}
C {lab_pin.sym} 940 2400 0 0 {name=l377 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 2400 0 0 {name=R2B_24 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l378 lab=R2B_n23}
C {lab_pin.sym} 1200 2430 0 0 {name=l379 lab=R2B_n24}
C {lab_pin.sym} 1180 2400 0 0 {name=l380 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 2400 0 0 {name=R2B_25 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 2370 0 0 {name=l381 lab=R2B_n24}
C {lab_pin.sym} 1440 2430 0 0 {name=l382 lab=R2B_n25}
C {lab_pin.sym} 1420 2400 0 0 {name=l383 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 2400 0 0 {name=R2B_26 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 2370 0 0 {name=l384 lab=R2B_n25}
C {lab_pin.sym} 1680 2430 0 0 {name=l385 lab=R2B_n26}
C {lab_pin.sym} 1660 2400 0 0 {name=l386 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2560 0 0 {name=R2B_27 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 2530 0 0 {name=l387 lab=R2B_n26}
C {lab_pin.sym} 0 2590 0 0 {name=l388 lab=R2B_n27}
C {lab_pin.sym} -20 2560 0 0 {name=l389 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 2560 0 0 {name=R2B_28 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 2530 0 0 {name=l390 lab=R2B_n27}
C {lab_pin.sym} 240 2590 0 0 {name=l391 lab=R2B_n28}
C {lab_pin.sym} 220 2560 0 0 {name=l392 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 2560 0 0 {name=R2B_29 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 2530 0 0 {name=l393 lab=R2B_n28}
C {lab_pin.sym} 480 2590 0 0 {name=l394 lab=R2B_n29}
C {lab_pin.sym} 460 2560 0 0 {name=l395 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 2560 0 0 {name=R2B_30 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 2530 0 0 {name=l396 lab=R2B_n29}
C {lab_pin.sym} 720 2590 0 0 {name=l397 lab=R2B_n30}
C {lab_pin.sym} 700 2560 0 0 {name=l398 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 2560 0 0 {name=R2B_31 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 2530 0 0 {name=l399 lab=R2B_n30}
C {lab_pin.sym} 960 2590 0 0 {name=l400 lab=R2B_n31}
C {lab_pin.sym} 940 2560 0 0 {name=l401 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 2560 0 0 {name=R2B_32 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 2530 0 0 {name=l402 lab=R2B_n31}
C {lab_pin.sym} 1200 2590 0 0 {name=l403 lab=R2B_n32}
C {lab_pin.sym} 1180 2560 0 0 {name=l404 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 2560 0 0 {name=R2B_33 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 2530 0 0 {name=l405 lab=R2B_n32}
C {lab_pin.sym} 1440 2590 0 0 {name=l406 lab=R2B_n33}
C {lab_pin.sym} 1420 2560 0 0 {name=l407 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 2560 0 0 {name=R2B_34 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 2530 0 0 {name=l408 lab=R2B_n33}
C {lab_pin.sym} 1680 2590 0 0 {name=l409 lab=R2B_n34}
C {lab_pin.sym} 1660 2560 0 0 {name=l410 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2720 0 0 {name=R2B_35 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 2690 0 0 {name=l411 lab=R2B_n34}
C {lab_pin.sym} 0 2750 0 0 {name=l412 lab=R2B_n35}
C {lab_pin.sym} -20 2720 0 0 {name=l413 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 2720 0 0 {name=R2B_36 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 2690 0 0 {name=l414 lab=R2B_n35}
C {lab_pin.sym} 240 2750 0 0 {name=l415 lab=R2B_n36}
C {lab_pin.sym} 220 2720 0 0 {name=l416 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 2720 0 0 {name=R2B_37 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 2690 0 0 {name=l417 lab=R2B_n36}
C {lab_pin.sym} 480 2750 0 0 {name=l418 lab=R2B_n37}
C {lab_pin.sym} 460 2720 0 0 {name=l419 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 2720 0 0 {name=R2B_38 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 2690 0 0 {name=l420 lab=R2B_n37}
C {lab_pin.sym} 720 2750 0 0 {name=l421 lab=R2B_n38}
C {lab_pin.sym} 700 2720 0 0 {name=l422 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 2720 0 0 {name=R2B_39 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 2690 0 0 {name=l423 lab=R2B_n38}
C {lab_pin.sym} 960 2750 0 0 {name=l424 lab=R2B_n39}
C {lab_pin.sym} 940 2720 0 0 {name=l425 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 2720 0 0 {name=R2B_40 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 2690 0 0 {name=l426 lab=R2B_n39}
C {lab_pin.sym} 1200 2750 0 0 {name=l427 lab=R2B_n40}
C {lab_pin.sym} 1180 2720 0 0 {name=l428 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 2720 0 0 {name=R2B_41 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 2690 0 0 {name=l429 lab=R2B_n40}
C {lab_pin.sym} 1440 2750 0 0 {name=l430 lab=R2B_n41}
C {lab_pin.sym} 1420 2720 0 0 {name=l431 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 2720 0 0 {name=R2B_42 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 2690 0 0 {name=l432 lab=R2B_n41}
C {lab_pin.sym} 1680 2750 0 0 {name=l433 lab=R2B_n42}
C {lab_pin.sym} 1660 2720 0 0 {name=l434 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2880 0 0 {name=R2B_43 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 2850 0 0 {name=l435 lab=R2B_n42}
C {lab_pin.sym} 0 2910 0 0 {name=l436 lab=R2B_n43}
C {lab_pin.sym} -20 2880 0 0 {name=l437 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 2880 0 0 {name=R2B_44 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 2850 0 0 {name=l438 lab=R2B_n43}
C {lab_pin.sym} 240 2910 0 0 {name=l439 lab=R2B_n44}
C {lab_pin.sym} 220 2880 0 0 {name=l440 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 2880 0 0 {name=R2B_45 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 2850 0 0 {name=l441 lab=R2B_n44}
C {lab_pin.sym} 480 2910 0 0 {name=l442 lab=R2B_n45}
C {lab_pin.sym} 460 2880 0 0 {name=l443 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 2880 0 0 {name=R2B_46 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 2850 0 0 {name=l444 lab=R2B_n45}
C {lab_pin.sym} 720 2910 0 0 {name=l445 lab=R2B_n46}
C {lab_pin.sym} 700 2880 0 0 {name=l446 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 2880 0 0 {name=R2B_47 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 2850 0 0 {name=l447 lab=R2B_n46}
C {lab_pin.sym} 960 2910 0 0 {name=l448 lab=R2B_n47}
C {lab_pin.sym} 940 2880 0 0 {name=l449 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 2880 0 0 {name=R2B_48 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 2850 0 0 {name=l450 lab=R2B_n47}
C {lab_pin.sym} 1200 2910 0 0 {name=l451 lab=R2B_n48}
C {lab_pin.sym} 1180 2880 0 0 {name=l452 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 2880 0 0 {name=R2B_49 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 2850 0 0 {name=l453 lab=R2B_n48}
C {lab_pin.sym} 1440 2910 0 0 {name=l454 lab=R2B_n49}
C {lab_pin.sym} 1420 2880 0 0 {name=l455 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 2880 0 0 {name=R2B_50 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 2850 0 0 {name=l456 lab=R2B_n49}
C {lab_pin.sym} 1680 2910 0 0 {name=l457 lab=R2B_n50}
C {lab_pin.sym} 1660 2880 0 0 {name=l458 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 3040 0 0 {name=R2B_51 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 3010 0 0 {name=l459 lab=R2B_n50}
C {lab_pin.sym} 0 3070 0 0 {name=l460 lab=R2B_n51}
C {lab_pin.sym} -20 3040 0 0 {name=l461 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 3040 0 0 {name=R2B_52 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 3010 0 0 {name=l462 lab=R2B_n51}
C {lab_pin.sym} 240 3070 0 0 {name=l463 lab=R2B_n52}
C {lab_pin.sym} 220 3040 0 0 {name=l464 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 3040 0 0 {name=R2B_53 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 3010 0 0 {name=l465 lab=R2B_n52}
C {lab_pin.sym} 480 3070 0 0 {name=l466 lab=VSSA}
C {lab_pin.sym} 460 3040 0 0 {name=l467 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 720 3040 0 0 {name=MA1 W=0.78 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3010 0 1 {name=l468 lab=PG}
C {lab_pin.sym} 700 3040 0 0 {name=l469 lab=A1}
C {lab_pin.sym} 740 3070 0 1 {name=l470 lab=T}
C {lab_pin.sym} 740 3040 0 1 {name=l471 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 960 3040 0 0 {name=MA2 W=0.78 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 3010 0 1 {name=l472 lab=AD}
C {lab_pin.sym} 940 3040 0 0 {name=l473 lab=B1}
C {lab_pin.sym} 980 3070 0 1 {name=l474 lab=T}
C {lab_pin.sym} 980 3040 0 1 {name=l475 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3040 0 0 {name=MA3 W=0.97 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3070 0 1 {name=l476 lab=AD}
C {lab_pin.sym} 1180 3040 0 0 {name=l477 lab=AD}
C {lab_pin.sym} 1220 3010 0 1 {name=l478 lab=VDDA}
C {lab_pin.sym} 1220 3040 0 1 {name=l479 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3040 0 0 {name=MA4 W=0.97 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3070 0 1 {name=l480 lab=PG}
C {lab_pin.sym} 1420 3040 0 0 {name=l481 lab=AD}
C {lab_pin.sym} 1460 3010 0 1 {name=l482 lab=VDDA}
C {lab_pin.sym} 1460 3040 0 1 {name=l483 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3040 0 0 {name=MA5 W=0.69 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3010 0 1 {name=l484 lab=T}
C {lab_pin.sym} 1660 3040 0 0 {name=l485 lab=NB}
C {lab_pin.sym} 1700 3070 0 1 {name=l486 lab=VSSA}
C {lab_pin.sym} 1700 3040 0 1 {name=l487 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MPCB W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3230 0 1 {name=l488 lab=NB}
C {lab_pin.sym} -20 3200 0 0 {name=l489 lab=PG}
C {lab_pin.sym} 20 3170 0 1 {name=l490 lab=VDDA}
C {lab_pin.sym} 20 3200 0 1 {name=l491 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 240 3200 0 0 {name=MNB W=0.69 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 3170 0 1 {name=l492 lab=NB}
C {lab_pin.sym} 220 3200 0 0 {name=l493 lab=NB}
C {lab_pin.sym} 260 3230 0 1 {name=l494 lab=VSSA}
C {lab_pin.sym} 260 3200 0 1 {name=l495 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 480 3200 0 0 {name=MPS W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 3230 0 1 {name=l496 lab=X}
C {lab_pin.sym} 460 3200 0 0 {name=l497 lab=VSSA}
C {lab_pin.sym} 500 3170 0 1 {name=l498 lab=VDDA}
C {lab_pin.sym} 500 3200 0 1 {name=l499 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 720 3200 0 0 {name=MNS2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3170 0 1 {name=l500 lab=X}
C {lab_pin.sym} 700 3200 0 0 {name=l501 lab=A1}
C {lab_pin.sym} 740 3230 0 1 {name=l502 lab=VSSA}
C {lab_pin.sym} 740 3200 0 1 {name=l503 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 960 3200 0 0 {name=MNS1 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 3170 0 1 {name=l504 lab=PG}
C {lab_pin.sym} 940 3200 0 0 {name=l505 lab=X}
C {lab_pin.sym} 980 3230 0 1 {name=l506 lab=VSSA}
C {lab_pin.sym} 980 3200 0 1 {name=l507 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3200 0 0 {name=MPC1 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3230 0 1 {name=l508 lab=IO1}
C {lab_pin.sym} 1180 3200 0 0 {name=l509 lab=PG}
C {lab_pin.sym} 1220 3170 0 1 {name=l510 lab=VDDA}
C {lab_pin.sym} 1220 3200 0 1 {name=l511 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3200 0 0 {name=MPC2 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3230 0 1 {name=l512 lab=IO2}
C {lab_pin.sym} 1420 3200 0 0 {name=l513 lab=PG}
C {lab_pin.sym} 1460 3170 0 1 {name=l514 lab=VDDA}
C {lab_pin.sym} 1460 3200 0 1 {name=l515 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3200 0 0 {name=MPC3 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3230 0 1 {name=l516 lab=IO3}
C {lab_pin.sym} 1660 3200 0 0 {name=l517 lab=PG}
C {lab_pin.sym} 1700 3170 0 1 {name=l518 lab=VDDA}
C {lab_pin.sym} 1700 3200 0 1 {name=l519 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 3360 0 0 {name=MPC4 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3390 0 1 {name=l520 lab=IO4}
C {lab_pin.sym} -20 3360 0 0 {name=l521 lab=PG}
C {lab_pin.sym} 20 3330 0 1 {name=l522 lab=VDDA}
C {lab_pin.sym} 20 3360 0 1 {name=l523 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 240 3360 0 0 {name=DUM_MP1_MP2 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 3390 0 1 {name=l524 lab=VDDA}
C {lab_pin.sym} 220 3360 0 0 {name=l525 lab=VDDA}
C {lab_pin.sym} 260 3330 0 1 {name=l526 lab=VDDA}
C {lab_pin.sym} 260 3360 0 1 {name=l527 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 480 3360 0 0 {name=DUM_MA1_MA2 W=0.78 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 3330 0 1 {name=l528 lab=VSSA}
C {lab_pin.sym} 460 3360 0 0 {name=l529 lab=VSSA}
C {lab_pin.sym} 500 3390 0 1 {name=l530 lab=VSSA}
C {lab_pin.sym} 500 3360 0 1 {name=l531 lab=VSSA}
