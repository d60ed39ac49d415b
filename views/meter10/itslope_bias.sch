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
C {ipin.sym} -200 80 0 0 {name=p3 lab=PG}
C {iopin.sym} -200 120 0 0 {name=p4 lab=IO2}
C {opin.sym} -200 160 0 0 {name=p5 lab=IOFF}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=RX_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=IO2}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=RX_n1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 0 0 0 {name=RX_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l4 lab=RX_n1}
C {lab_pin.sym} 240 30 0 0 {name=l5 lab=RX_n2}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 0 0 0 {name=RX_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l7 lab=RX_n2}
C {lab_pin.sym} 480 30 0 0 {name=l8 lab=RX_n3}
C {lab_pin.sym} 460 0 0 0 {name=l9 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 0 0 0 {name=RX_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l10 lab=RX_n3}
C {lab_pin.sym} 720 30 0 0 {name=l11 lab=RX_n4}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 0 0 0 {name=RX_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l13 lab=RX_n4}
C {lab_pin.sym} 960 30 0 0 {name=l14 lab=RX_n5}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 0 0 0 {name=RX_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l16 lab=RX_n5}
C {lab_pin.sym} 1200 30 0 0 {name=l17 lab=RX_n6}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 0 0 0 {name=RX_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l19 lab=RX_n6}
C {lab_pin.sym} 1440 30 0 0 {name=l20 lab=RX_n7}
C {lab_pin.sym} 1420 0 0 0 {name=l21 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 0 0 0 {name=RX_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l22 lab=RX_n7}
C {lab_pin.sym} 1680 30 0 0 {name=l23 lab=RX_n8}
C {lab_pin.sym} 1660 0 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 160 0 0 {name=RX_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l25 lab=RX_n8}
C {lab_pin.sym} 0 190 0 0 {name=l26 lab=RX_n9}
C {lab_pin.sym} -20 160 0 0 {name=l27 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 160 0 0 {name=RX_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 130 0 0 {name=l28 lab=RX_n9}
C {lab_pin.sym} 240 190 0 0 {name=l29 lab=RX_n10}
C {lab_pin.sym} 220 160 0 0 {name=l30 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 160 0 0 {name=RX_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 130 0 0 {name=l31 lab=RX_n10}
C {lab_pin.sym} 480 190 0 0 {name=l32 lab=RX_n11}
C {lab_pin.sym} 460 160 0 0 {name=l33 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 160 0 0 {name=RX_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l34 lab=RX_n11}
C {lab_pin.sym} 720 190 0 0 {name=l35 lab=RX_n12}
C {lab_pin.sym} 700 160 0 0 {name=l36 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 160 0 0 {name=RX_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 130 0 0 {name=l37 lab=RX_n12}
C {lab_pin.sym} 960 190 0 0 {name=l38 lab=RX_n13}
C {lab_pin.sym} 940 160 0 0 {name=l39 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 160 0 0 {name=RX_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l40 lab=RX_n13}
C {lab_pin.sym} 1200 190 0 0 {name=l41 lab=RX_n14}
C {lab_pin.sym} 1180 160 0 0 {name=l42 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 160 0 0 {name=RX_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 130 0 0 {name=l43 lab=RX_n14}
C {lab_pin.sym} 1440 190 0 0 {name=l44 lab=RX_n15}
C {lab_pin.sym} 1420 160 0 0 {name=l45 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 160 0 0 {name=RX_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 130 0 0 {name=l46 lab=RX_n15}
C {lab_pin.sym} 1680 190 0 0 {name=l47 lab=RX_n16}
C {lab_pin.sym} 1660 160 0 0 {name=l48 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 320 0 0 {name=RX_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l49 lab=RX_n16}
C {lab_pin.sym} 0 350 0 0 {name=l50 lab=RX_n17}
C {lab_pin.sym} -20 320 0 0 {name=l51 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 320 0 0 {name=RX_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 290 0 0 {name=l52 lab=RX_n17}
C {lab_pin.sym} 240 350 0 0 {name=l53 lab=RX_n18}
C {lab_pin.sym} 220 320 0 0 {name=l54 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 320 0 0 {name=RX_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l55 lab=RX_n18}
C {lab_pin.sym} 480 350 0 0 {name=l56 lab=RX_n19}
C {lab_pin.sym} 460 320 0 0 {name=l57 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 320 0 0 {name=RX_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l58 lab=RX_n19}
C {lab_pin.sym} 720 350 0 0 {name=l59 lab=RX_n20}
C {lab_pin.sym} 700 320 0 0 {name=l60 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 320 0 0 {name=RX_21 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l61 lab=RX_n20}
C {lab_pin.sym} 960 350 0 0 {name=l62 lab=RX_n21}
C {lab_pin.sym} 940 320 0 0 {name=l63 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 320 0 0 {name=RX_22 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 290 0 0 {name=l64 lab=RX_n21}
C {lab_pin.sym} 1200 350 0 0 {name=l65 lab=RX_n22}
C {lab_pin.sym} 1180 320 0 0 {name=l66 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 320 0 0 {name=RX_23 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 290 0 0 {name=l67 lab=RX_n22}
C {lab_pin.sym} 1440 350 0 0 {name=l68 lab=RX_n23}
C {lab_pin.sym} 1420 320 0 0 {name=l69 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 320 0 0 {name=RX_24 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 290 0 0 {name=l70 lab=RX_n23}
C {lab_pin.sym} 1680 350 0 0 {name=l71 lab=RX_n24}
C {lab_pin.sym} 1660 320 0 0 {name=l72 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 480 0 0 {name=RX_25 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l73 lab=RX_n24}
C {lab_pin.sym} 0 510 0 0 {name=l74 lab=RX_n25}
C {lab_pin.sym} -20 480 0 0 {name=l75 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 480 0 0 {name=RX_26 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 450 0 0 {name=l76 lab=RX_n25}
C {lab_pin.sym} 240 510 0 0 {name=l77 lab=RX_n26}
C {lab_pin.sym} 220 480 0 0 {name=l78 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 480 0 0 {name=RX_27 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l79 lab=RX_n26}
C {lab_pin.sym} 480 510 0 0 {name=l80 lab=RX_n27}
C {lab_pin.sym} 460 480 0 0 {name=l81 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 480 0 0 {name=RX_28 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l82 lab=RX_n27}
C {lab_pin.sym} 720 510 0 0 {name=l83 lab=RX_n28}
C {lab_pin.sym} 700 480 0 0 {name=l84 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 480 0 0 {name=RX_29 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 450 0 0 {name=l85 lab=RX_n28}
C {lab_pin.sym} 960 510 0 0 {name=l86 lab=RX_n29}
C {lab_pin.sym} 940 480 0 0 {name=l87 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 480 0 0 {name=RX_30 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 450 0 0 {name=l88 lab=RX_n29}
C {lab_pin.sym} 1200 510 0 0 {name=l89 lab=RX_n30}
C {lab_pin.sym} 1180 480 0 0 {name=l90 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 480 0 0 {name=RX_31 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 450 0 0 {name=l91 lab=RX_n30}
C {lab_pin.sym} 1440 510 0 0 {name=l92 lab=RX_n31}
C {lab_pin.sym} 1420 480 0 0 {name=l93 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 480 0 0 {name=RX_32 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 450 0 0 {name=l94 lab=RX_n31}
C {lab_pin.sym} 1680 510 0 0 {name=l95 lab=RX_n32}
C {lab_pin.sym} 1660 480 0 0 {name=l96 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 640 0 0 {name=RX_33 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l97 lab=RX_n32}
C {lab_pin.sym} 0 670 0 0 {name=l98 lab=RX_n33}
C {lab_pin.sym} -20 640 0 0 {name=l99 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 640 0 0 {name=RX_34 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 610 0 0 {name=l100 lab=RX_n33}
C {lab_pin.sym} 240 670 0 0 {name=l101 lab=RX_n34}
C {lab_pin.sym} 220 640 0 0 {name=l102 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 640 0 0 {name=RX_35 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 610 0 0 {name=l103 lab=RX_n34}
C {lab_pin.sym} 480 670 0 0 {name=l104 lab=RX_n35}
C {lab_pin.sym} 460 640 0 0 {name=l105 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 640 0 0 {name=RX_36 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l106 lab=RX_n35}
C {lab_pin.sym} 720 670 0 0 {name=l107 lab=RX_n36}
C {lab_pin.sym} 700 640 0 0 {name=l108 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 640 0 0 {name=RX_37 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 610 0 0 {name=l109 lab=RX_n36}
C {lab_pin.sym} 960 670 0 0 {name=l110 lab=RX_n37}
C {lab_pin.sym} 940 640 0 0 {name=l111 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 640 0 0 {name=RX_38 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 610 0 0 {name=l112 lab=RX_n37}
C {lab_pin.sym} 1200 670 0 0 {name=l113 lab=RX_n38}
C {lab_pin.sym} 1180 640 0 0 {name=l114 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 640 0 0 {name=RX_39 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 610 0 0 {name=l115 lab=RX_n38}
C {lab_pin.sym} 1440 670 0 0 {name=l116 lab=RX_n39}
C {lab_pin.sym} 1420 640 0 0 {name=l117 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 640 0 0 {name=RX_40 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 610 0 0 {name=l118 lab=RX_n39}
C {lab_pin.sym} 1680 670 0 0 {name=l119 lab=RX_n40}
C {lab_pin.sym} 1660 640 0 0 {name=l120 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 800 0 0 {name=RX_41 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l121 lab=RX_n40}
C {lab_pin.sym} 0 830 0 0 {name=l122 lab=RX_n41}
C {lab_pin.sym} -20 800 0 0 {name=l123 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 800 0 0 {name=RX_42 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l124 lab=RX_n41}
C {lab_pin.sym} 240 830 0 0 {name=l125 lab=RX_n42}
C {lab_pin.sym} 220 800 0 0 {name=l126 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 800 0 0 {name=RX_43 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 770 0 0 {name=l127 lab=RX_n42}
C {lab_pin.sym} 480 830 0 0 {name=l128 lab=RX_n43}
C {lab_pin.sym} 460 800 0 0 {name=l129 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 800 0 0 {name=RX_44 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l130 lab=RX_n43}
C {lab_pin.sym} 720 830 0 0 {name=l131 lab=RX_n44}
C {lab_pin.sym} 700 800 0 0 {name=l132 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 800 0 0 {name=RX_45 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=l133 lab=RX_n44}
C {lab_pin.sym} 960 830 0 0 {name=l134 lab=RX_n45}
C {lab_pin.sym} 940 800 0 0 {name=l135 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 800 0 0 {name=RX_46 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l136 lab=RX_n45}
C {lab_pin.sym} 1200 830 0 0 {name=l137 lab=RX_n46}
C {lab_pin.sym} 1180 800 0 0 {name=l138 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 800 0 0 {name=RX_47 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 770 0 0 {name=l139 lab=RX_n46}
C {lab_pin.sym} 1440 830 0 0 {name=l140 lab=RX_n47}
C {lab_pin.sym} 1420 800 0 0 {name=l141 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 800 0 0 {name=RX_48 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 770 0 0 {name=l142 lab=RX_n47}
C {lab_pin.sym} 1680 830 0 0 {name=l143 lab=VSSA}
C {lab_pin.sym} 1660 800 0 0 {name=l144 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPOFF W=3.9 L=4.0 nf=1 mult=9 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l145 lab=IOFF}
C {lab_pin.sym} -20 960 0 0 {name=l146 lab=PG}
C {lab_pin.sym} 20 930 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 20 960 0 1 {name=l148 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 240 960 0 0 {name=MCX W=12 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 930 0 1 {name=l149 lab=VSSA}
C {lab_pin.sym} 220 960 0 0 {name=l150 lab=IO2}
C {lab_pin.sym} 260 990 0 1 {name=l151 lab=VSSA}
C {lab_pin.sym} 260 960 0 1 {name=l152 lab=VSSA}
