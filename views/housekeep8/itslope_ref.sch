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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=2.38 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=A1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MP2 W=2.38 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l5 lab=B1}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 260 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VDDA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 0 0 0 {name=RSA_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l9 lab=A1}
C {lab_pin.sym} 480 30 0 0 {name=l10 lab=RSA_n1}
C {lab_pin.sym} 460 0 0 0 {name=l11 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 0 0 0 {name=RSA_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l12 lab=RSA_n1}
C {lab_pin.sym} 720 30 0 0 {name=l13 lab=RSA_n2}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 0 0 0 {name=RSA_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l15 lab=RSA_n2}
C {lab_pin.sym} 960 30 0 0 {name=l16 lab=RSA_n3}
C {lab_pin.sym} 940 0 0 0 {name=l17 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 0 0 0 {name=RSA_4 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l18 lab=RSA_n3}
C {lab_pin.sym} 1200 30 0 0 {name=l19 lab=RSA_n4}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 0 0 0 {name=RSA_5 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l21 lab=RSA_n4}
C {lab_pin.sym} 1440 30 0 0 {name=l22 lab=RSA_n5}
C {lab_pin.sym} 1420 0 0 0 {name=l23 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 0 0 0 {name=RSA_6 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l24 lab=RSA_n5}
C {lab_pin.sym} 1680 30 0 0 {name=l25 lab=A}
C {lab_pin.sym} 1660 0 0 0 {name=l26 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 160 0 0 {name=RSB_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l27 lab=B1}
C {lab_pin.sym} 0 190 0 0 {name=l28 lab=RSB_n1}
C {lab_pin.sym} -20 160 0 0 {name=l29 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 160 0 0 {name=RSB_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 130 0 0 {name=l30 lab=RSB_n1}
C {lab_pin.sym} 240 190 0 0 {name=l31 lab=RSB_n2}
C {lab_pin.sym} 220 160 0 0 {name=l32 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 160 0 0 {name=RSB_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 130 0 0 {name=l33 lab=RSB_n2}
C {lab_pin.sym} 480 190 0 0 {name=l34 lab=RSB_n3}
C {lab_pin.sym} 460 160 0 0 {name=l35 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 160 0 0 {name=RSB_4 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l36 lab=RSB_n3}
C {lab_pin.sym} 720 190 0 0 {name=l37 lab=RSB_n4}
C {lab_pin.sym} 700 160 0 0 {name=l38 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 160 0 0 {name=RSB_5 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 130 0 0 {name=l39 lab=RSB_n4}
C {lab_pin.sym} 960 190 0 0 {name=l40 lab=RSB_n5}
C {lab_pin.sym} 940 160 0 0 {name=l41 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 160 0 0 {name=RSB_6 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 130 0 0 {name=l42 lab=RSB_n5}
C {lab_pin.sym} 1200 190 0 0 {name=l43 lab=B}
C {lab_pin.sym} 1180 160 0 0 {name=l44 lab=VSSA}
C {sky130_fd_pr/pnp_05v5.sym} 1440 160 0 0 {name=Q1 m=1 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l45 lab=VSSA}
C {lab_pin.sym} 1420 160 0 0 {name=l46 lab=VSSA}
C {lab_pin.sym} 1460 130 0 1 {name=l47 lab=A}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 160 0 0 {name=R1_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 130 0 0 {name=l48 lab=B}
C {lab_pin.sym} 1680 190 0 0 {name=l49 lab=R1_n1}
C {lab_pin.sym} 1660 160 0 0 {name=l50 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 320 0 0 {name=R1_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l51 lab=R1_n1}
C {lab_pin.sym} 0 350 0 0 {name=l52 lab=R1_n2}
C {lab_pin.sym} -20 320 0 0 {name=l53 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 320 0 0 {name=R1_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 290 0 0 {name=l54 lab=R1_n2}
C {lab_pin.sym} 240 350 0 0 {name=l55 lab=R1_n3}
C {lab_pin.sym} 220 320 0 0 {name=l56 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 320 0 0 {name=R1_4 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l57 lab=R1_n3}
C {lab_pin.sym} 480 350 0 0 {name=l58 lab=E2}
C {lab_pin.sym} 460 320 0 0 {name=l59 lab=VSSA}
C {sky130_fd_pr/pnp_05v5.sym} 720 320 0 0 {name=Q2 m=8 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 740 350 0 1 {name=l60 lab=VSSA}
C {lab_pin.sym} 700 320 0 0 {name=l61 lab=VSSA}
C {lab_pin.sym} 740 290 0 1 {name=l62 lab=E2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 320 0 0 {name=R2A_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l63 lab=A}
C {lab_pin.sym} 960 350 0 0 {name=l64 lab=R2A_n1}
C {lab_pin.sym} 940 320 0 0 {name=l65 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 320 0 0 {name=R2A_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 290 0 0 {name=l66 lab=R2A_n1}
C {lab_pin.sym} 1200 350 0 0 {name=l67 lab=R2A_n2}
C {lab_pin.sym} 1180 320 0 0 {name=l68 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 320 0 0 {name=R2A_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 290 0 0 {name=l69 lab=R2A_n2}
C {lab_pin.sym} 1440 350 0 0 {name=l70 lab=R2A_n3}
C {lab_pin.sym} 1420 320 0 0 {name=l71 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 320 0 0 {name=R2A_4 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 290 0 0 {name=l72 lab=R2A_n3}
C {lab_pin.sym} 1680 350 0 0 {name=l73 lab=R2A_n4}
C {lab_pin.sym} 1660 320 0 0 {name=l74 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 480 0 0 {name=R2A_5 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l75 lab=R2A_n4}
C {lab_pin.sym} 0 510 0 0 {name=l76 lab=R2A_n5}
C {lab_pin.sym} -20 480 0 0 {name=l77 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 480 0 0 {name=R2A_6 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 450 0 0 {name=l78 lab=R2A_n5}
C {lab_pin.sym} 240 510 0 0 {name=l79 lab=R2A_n6}
C {lab_pin.sym} 220 480 0 0 {name=l80 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 480 0 0 {name=R2A_7 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 450 0 0 {name=l81 lab=R2A_n6}
C {lab_pin.sym} 480 510 0 0 {name=l82 lab=R2A_n7}
C {lab_pin.sym} 460 480 0 0 {name=l83 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 480 0 0 {name=R2A_8 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l84 lab=R2A_n7}
C {lab_pin.sym} 720 510 0 0 {name=l85 lab=VSSA}
C {lab_pin.sym} 700 480 0 0 {name=l86 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 480 0 0 {name=R2B_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 960 450 0 0 {name=l87 lab=B}
C {lab_pin.sym} 960 510 0 0 {name=l88 lab=R2B_n1}
C {lab_pin.sym} 940 480 0 0 {name=l89 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 480 0 0 {name=R2B_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1200 450 0 0 {name=l90 lab=R2B_n1}
C {lab_pin.sym} 1200 510 0 0 {name=l91 lab=R2B_n2}
C {lab_pin.sym} 1180 480 0 0 {name=l92 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 480 0 0 {name=R2B_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 450 0 0 {name=l93 lab=R2B_n2}
C {lab_pin.sym} 1440 510 0 0 {name=l94 lab=R2B_n3}
C {lab_pin.sym} 1420 480 0 0 {name=l95 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 480 0 0 {name=R2B_4 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 450 0 0 {name=l96 lab=R2B_n3}
C {lab_pin.sym} 1680 510 0 0 {name=l97 lab=R2B_n4}
C {lab_pin.sym} 1660 480 0 0 {name=l98 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 640 0 0 {name=R2B_5 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l99 lab=R2B_n4}
C {lab_pin.sym} 0 670 0 0 {name=l100 lab=R2B_n5}
C {lab_pin.sym} -20 640 0 0 {name=l101 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 640 0 0 {name=R2B_6 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 240 610 0 0 {name=l102 lab=R2B_n5}
C {lab_pin.sym} 240 670 0 0 {name=l103 lab=R2B_n6}
C {lab_pin.sym} 220 640 0 0 {name=l104 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 640 0 0 {name=R2B_7 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 610 0 0 {name=l105 lab=R2B_n6}
C {lab_pin.sym} 480 670 0 0 {name=l106 lab=R2B_n7}
C {lab_pin.sym} 460 640 0 0 {name=l107 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 640 0 0 {name=R2B_8 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l108 lab=R2B_n7}
C {lab_pin.sym} 720 670 0 0 {name=l109 lab=VSSA}
C {lab_pin.sym} 700 640 0 0 {name=l110 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 960 640 0 0 {name=MA1 W=0.47 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 610 0 1 {name=l111 lab=PG}
C {lab_pin.sym} 940 640 0 0 {name=l112 lab=A1}
C {lab_pin.sym} 980 670 0 1 {name=l113 lab=T}
C {lab_pin.sym} 980 640 0 1 {name=l114 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=MA2 W=0.47 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l115 lab=AD}
C {lab_pin.sym} 1180 640 0 0 {name=l116 lab=B1}
C {lab_pin.sym} 1220 670 0 1 {name=l117 lab=T}
C {lab_pin.sym} 1220 640 0 1 {name=l118 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1440 640 0 0 {name=MA3 W=0.59 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 670 0 1 {name=l119 lab=AD}
C {lab_pin.sym} 1420 640 0 0 {name=l120 lab=AD}
C {lab_pin.sym} 1460 610 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 1460 640 0 1 {name=l122 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1680 640 0 0 {name=MA4 W=0.59 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 670 0 1 {name=l123 lab=PG}
C {lab_pin.sym} 1660 640 0 0 {name=l124 lab=AD}
C {lab_pin.sym} 1700 610 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 1700 640 0 1 {name=l126 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MA5 W=0.42 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l127 lab=T}
C {lab_pin.sym} -20 800 0 0 {name=l128 lab=NB}
C {lab_pin.sym} 20 830 0 1 {name=l129 lab=VSSA}
C {lab_pin.sym} 20 800 0 1 {name=l130 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 240 800 0 0 {name=MPCB W=2.38 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 830 0 1 {name=l131 lab=NB}
C {lab_pin.sym} 220 800 0 0 {name=l132 lab=PG}
C {lab_pin.sym} 260 770 0 1 {name=l133 lab=VDDA}
C {lab_pin.sym} 260 800 0 1 {name=l134 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 480 800 0 0 {name=MNB W=0.42 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l135 lab=NB}
C {lab_pin.sym} 460 800 0 0 {name=l136 lab=NB}
C {lab_pin.sym} 500 830 0 1 {name=l137 lab=VSSA}
C {lab_pin.sym} 500 800 0 1 {name=l138 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=MPS W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 830 0 1 {name=l139 lab=X}
C {lab_pin.sym} 700 800 0 0 {name=l140 lab=VSSA}
C {lab_pin.sym} 740 770 0 1 {name=l141 lab=VDDA}
C {lab_pin.sym} 740 800 0 1 {name=l142 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 960 800 0 0 {name=MNS2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l143 lab=X}
C {lab_pin.sym} 940 800 0 0 {name=l144 lab=A1}
C {lab_pin.sym} 980 830 0 1 {name=l145 lab=VSSA}
C {lab_pin.sym} 980 800 0 1 {name=l146 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNS1 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l147 lab=PG}
C {lab_pin.sym} 1180 800 0 0 {name=l148 lab=X}
C {lab_pin.sym} 1220 830 0 1 {name=l149 lab=VSSA}
C {lab_pin.sym} 1220 800 0 1 {name=l150 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1440 800 0 0 {name=MPC1 W=2.38 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 830 0 1 {name=l151 lab=IO1}
C {lab_pin.sym} 1420 800 0 0 {name=l152 lab=PG}
C {lab_pin.sym} 1460 770 0 1 {name=l153 lab=VDDA}
C {lab_pin.sym} 1460 800 0 1 {name=l154 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1680 800 0 0 {name=MPC2 W=2.38 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 830 0 1 {name=l155 lab=IO2}
C {lab_pin.sym} 1660 800 0 0 {name=l156 lab=PG}
C {lab_pin.sym} 1700 770 0 1 {name=l157 lab=VDDA}
C {lab_pin.sym} 1700 800 0 1 {name=l158 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPC3 W=2.38 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l159 lab=IO3}
C {lab_pin.sym} -20 960 0 0 {name=l160 lab=PG}
C {lab_pin.sym} 20 930 0 1 {name=l161 lab=VDDA}
C {lab_pin.sym} 20 960 0 1 {name=l162 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 240 960 0 0 {name=DUM_MP1_MP2 W=2.38 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 990 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 220 960 0 0 {name=l164 lab=VDDA}
C {lab_pin.sym} 260 930 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} 260 960 0 1 {name=l166 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 480 960 0 0 {name=DUM_MA1_MA2 W=0.47 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l167 lab=VSSA}
C {lab_pin.sym} 460 960 0 0 {name=l168 lab=VSSA}
C {lab_pin.sym} 500 990 0 1 {name=l169 lab=VSSA}
C {lab_pin.sym} 500 960 0 1 {name=l170 lab=VSSA}
