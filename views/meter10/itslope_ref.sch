v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 1240 0 1 {name=p2 lab=VSSA}
C {iopin.sym} 40 0 0 1 {name=p3 lab=PG}
C {opin.sym} 4840 0 0 0 {name=p4 lab=IO1}
C {opin.sym} 4840 40 0 0 {name=p5 lab=IO2}
C {opin.sym} 4840 80 0 0 {name=p6 lab=IO3}
C {opin.sym} 4840 120 0 0 {name=p7 lab=IO4}
N 160 60 160 120 {}
N 160 380 160 960 {}
N 1260 60 1260 120 {}
N 1260 380 1260 440 {}
N 1260 740 1260 960 {}
N 2580 60 2580 220 {}
N 2580 280 2580 960 {}
N 2360 60 2360 220 {}
N 3020 60 3020 960 {}
N 4120 60 4120 960 {}
N 2400 30 2540 30 {}
N 3060 30 3200 30 {}
N 3500 30 3640 30 {}
N 160 1020 160 1240 {}
N 1260 1020 1260 1240 {}
N 380 1180 380 1240 {}
N 1480 1180 1480 1240 {}
N 2580 1020 2580 1240 {}
N 3020 1020 3020 1240 {}
N 4120 1020 4120 1240 {}
N 2800 1020 2800 1240 {}
N 4560 1020 4560 1240 {}
N 40 1240 160 1240 {}
N 160 1240 380 1240 {}
N 380 1240 1260 1240 {}
N 1260 1240 1480 1240 {}
N 1480 1240 2580 1240 {}
N 2580 1240 2800 1240 {}
N 2800 1240 3020 1240 {}
N 3020 1240 4120 1240 {}
N 4120 1240 4560 1240 {}
N 160 0 160 -60 {}
N 1260 0 1260 -60 {}
N 2360 0 2360 -60 {}
N 2580 0 2580 -60 {}
N 3020 0 3020 -60 {}
N 4120 0 4120 -60 {}
N 3240 0 3240 -60 {}
N 3460 0 3460 -60 {}
N 3680 0 3680 -60 {}
N 3900 0 3900 -60 {}
N 4340 0 4340 -60 {}
N 40 -60 160 -60 {}
N 160 -60 1260 -60 {}
N 1260 -60 2360 -60 {}
N 2360 -60 2580 -60 {}
N 2580 -60 3020 -60 {}
N 3020 -60 3240 -60 {}
N 3240 -60 3460 -60 {}
N 3460 -60 3680 -60 {}
N 3680 -60 3900 -60 {}
N 3900 -60 4120 -60 {}
N 4120 -60 4340 -60 {}
N 160 30 160 0 {}
N 1260 30 1260 0 {}
N 2360 30 2360 0 {}
N 2580 30 2580 0 {}
N 2580 990 2580 1020 {}
N 3020 30 3020 0 {}
N 3020 990 3020 1020 {}
N 4120 30 4120 0 {}
N 4120 990 4120 1020 {}
N 2800 990 2800 1020 {}
N 3240 30 3240 0 {}
N 3460 30 3460 0 {}
N 3680 30 3680 0 {}
N 3900 30 3900 0 {}
N 4340 30 4340 0 {}
N 4560 990 4560 960 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 30 0 0 {name=MP1 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 60 0 1 {name=l1 lab=A1}
C {lab_pin.sym} 120 30 0 0 {name=l2 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 1240 30 0 0 {name=MP2 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 60 0 1 {name=l3 lab=B1}
C {lab_pin.sym} 1220 30 0 0 {name=l4 lab=PG}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 150 0 0 {name=RSA_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 210 0 0 {name=RSA_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 180 0 1 {name=l5 lab=RSA_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 270 0 0 {name=RSA_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 240 0 1 {name=l6 lab=RSA_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 330 0 0 {name=RSA_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 300 0 1 {name=l7 lab=RSA_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 330 2 1 {name=RSA_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 360 0 1 {name=l8 lab=RSA_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 270 2 1 {name=RSA_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 300 0 1 {name=l9 lab=RSA_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 210 2 1 {name=RSA_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 240 0 1 {name=l10 lab=RSA_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 150 2 1 {name=RSA_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 180 0 1 {name=l11 lab=RSA_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 150 0 0 {name=RSA_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 120 0 1 {name=l12 lab=RSA_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 210 0 0 {name=RSA_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 180 0 1 {name=l13 lab=RSA_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 270 0 0 {name=RSA_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 240 0 1 {name=l14 lab=RSA_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 330 0 0 {name=RSA_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 300 0 1 {name=l15 lab=RSA_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 330 2 1 {name=RSA_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 460 360 0 1 {name=l16 lab=RSA_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 270 2 1 {name=RSA_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 460 300 0 1 {name=l17 lab=RSA_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 210 2 1 {name=RSA_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 460 240 0 1 {name=l18 lab=RSA_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 150 2 1 {name=RSA_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 460 180 0 1 {name=l19 lab=RSA_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 150 0 0 {name=RSA_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 560 120 0 1 {name=l20 lab=RSA_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 210 0 0 {name=RSA_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 560 180 0 1 {name=l21 lab=RSA_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 270 0 0 {name=RSA_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 560 240 0 1 {name=l22 lab=RSA_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 330 0 0 {name=RSA_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 560 300 0 1 {name=l23 lab=RSA_n19}
C {lab_pin.sym} 140 150 0 0 {name=l24 lab=VSSA}
C {lab_pin.sym} 240 150 0 0 {name=l25 lab=VSSA}
C {lab_pin.sym} 340 150 0 0 {name=l26 lab=VSSA}
C {lab_pin.sym} 440 150 0 0 {name=l27 lab=VSSA}
C {lab_pin.sym} 540 150 0 0 {name=l28 lab=VSSA}
N 160 360 260 360 {}
N 260 120 360 120 {}
N 360 360 460 360 {}
N 460 120 560 120 {}
N 560 360 560 380 {}
N 560 380 160 380 {}
N 140 150 140 210 {}
N 140 210 140 270 {}
N 140 270 140 330 {}
N 240 150 240 210 {}
N 240 210 240 270 {}
N 240 270 240 330 {}
N 340 150 340 210 {}
N 340 210 340 270 {}
N 340 270 340 330 {}
N 440 150 440 210 {}
N 440 210 440 270 {}
N 440 270 440 330 {}
N 540 150 540 210 {}
N 540 210 540 270 {}
N 540 270 540 330 {}
C {lab_pin.sym} 160 380 0 1 {name=l29 lab=A}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 150 0 0 {name=RSB_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 210 0 0 {name=RSB_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 180 0 1 {name=l30 lab=RSB_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 270 0 0 {name=RSB_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 240 0 1 {name=l31 lab=RSB_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 330 0 0 {name=RSB_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 300 0 1 {name=l32 lab=RSB_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1360 330 2 1 {name=RSB_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1360 360 0 1 {name=l33 lab=RSB_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1360 270 2 1 {name=RSB_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1360 300 0 1 {name=l34 lab=RSB_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1360 210 2 1 {name=RSB_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1360 240 0 1 {name=l35 lab=RSB_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1360 150 2 1 {name=RSB_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1360 180 0 1 {name=l36 lab=RSB_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1460 150 0 0 {name=RSB_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1460 120 0 1 {name=l37 lab=RSB_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1460 210 0 0 {name=RSB_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1460 180 0 1 {name=l38 lab=RSB_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1460 270 0 0 {name=RSB_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1460 240 0 1 {name=l39 lab=RSB_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1460 330 0 0 {name=RSB_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1460 300 0 1 {name=l40 lab=RSB_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1560 330 2 1 {name=RSB_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1560 360 0 1 {name=l41 lab=RSB_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1560 270 2 1 {name=RSB_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1560 300 0 1 {name=l42 lab=RSB_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1560 210 2 1 {name=RSB_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1560 240 0 1 {name=l43 lab=RSB_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1560 150 2 1 {name=RSB_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1560 180 0 1 {name=l44 lab=RSB_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1660 150 0 0 {name=RSB_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1660 120 0 1 {name=l45 lab=RSB_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1660 210 0 0 {name=RSB_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1660 180 0 1 {name=l46 lab=RSB_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1660 270 0 0 {name=RSB_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1660 240 0 1 {name=l47 lab=RSB_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1660 330 0 0 {name=RSB_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1660 300 0 1 {name=l48 lab=RSB_n19}
C {lab_pin.sym} 1240 150 0 0 {name=l49 lab=VSSA}
C {lab_pin.sym} 1340 150 0 0 {name=l50 lab=VSSA}
C {lab_pin.sym} 1440 150 0 0 {name=l51 lab=VSSA}
C {lab_pin.sym} 1540 150 0 0 {name=l52 lab=VSSA}
C {lab_pin.sym} 1640 150 0 0 {name=l53 lab=VSSA}
N 1260 360 1360 360 {}
N 1360 120 1460 120 {}
N 1460 360 1560 360 {}
N 1560 120 1660 120 {}
N 1660 360 1660 380 {}
N 1660 380 1260 380 {}
N 1240 150 1240 210 {}
N 1240 210 1240 270 {}
N 1240 270 1240 330 {}
N 1340 150 1340 210 {}
N 1340 210 1340 270 {}
N 1340 270 1340 330 {}
N 1440 150 1440 210 {}
N 1440 210 1440 270 {}
N 1440 270 1440 330 {}
N 1540 150 1540 210 {}
N 1540 210 1540 270 {}
N 1540 270 1540 330 {}
N 1640 150 1640 210 {}
N 1640 210 1640 270 {}
N 1640 270 1640 330 {}
C {lab_pin.sym} 1260 380 0 1 {name=l54 lab=B}
C {sky130_fd_pr/pnp_05v5.sym} 140 990 0 0 {name=Q1 m=1 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 120 990 0 0 {name=l55 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 470 0 0 {name=R1_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 530 0 0 {name=R1_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 500 0 1 {name=l56 lab=R1_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 590 0 0 {name=R1_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 560 0 1 {name=l57 lab=R1_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 650 0 0 {name=R1_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 620 0 1 {name=l58 lab=R1_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 710 0 0 {name=R1_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 680 0 1 {name=l59 lab=R1_n4}
C {lab_pin.sym} 1240 470 0 0 {name=l60 lab=VSSA}
N 1240 470 1240 530 {}
N 1240 530 1240 590 {}
N 1240 590 1240 650 {}
N 1240 650 1240 710 {}
C {lab_pin.sym} 1260 740 0 1 {name=l61 lab=E2}
C {sky130_fd_pr/pnp_05v5.sym} 1240 990 0 0 {name=Q2 m=8 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 1220 990 0 0 {name=l62 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 830 0 0 {name=R2A_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 890 0 0 {name=R2A_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 860 0 1 {name=l63 lab=R2A_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 950 0 0 {name=R2A_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 920 0 1 {name=l64 lab=R2A_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1010 0 0 {name=R2A_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 980 0 1 {name=l65 lab=R2A_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1070 0 0 {name=R2A_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1040 0 1 {name=l66 lab=R2A_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1130 0 0 {name=R2A_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1100 0 1 {name=l67 lab=R2A_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1130 2 1 {name=R2A_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1160 0 1 {name=l68 lab=R2A_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1070 2 1 {name=R2A_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1100 0 1 {name=l69 lab=R2A_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1010 2 1 {name=R2A_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1040 0 1 {name=l70 lab=R2A_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 950 2 1 {name=R2A_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 980 0 1 {name=l71 lab=R2A_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 890 2 1 {name=R2A_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 920 0 1 {name=l72 lab=R2A_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 830 2 1 {name=R2A_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 860 0 1 {name=l73 lab=R2A_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 830 0 0 {name=R2A_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 800 0 1 {name=l74 lab=R2A_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 890 0 0 {name=R2A_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 860 0 1 {name=l75 lab=R2A_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 950 0 0 {name=R2A_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 920 0 1 {name=l76 lab=R2A_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1010 0 0 {name=R2A_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 980 0 1 {name=l77 lab=R2A_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1070 0 0 {name=R2A_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1040 0 1 {name=l78 lab=R2A_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1130 0 0 {name=R2A_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1100 0 1 {name=l79 lab=R2A_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1130 2 1 {name=R2A_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1160 0 1 {name=l80 lab=R2A_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1070 2 1 {name=R2A_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1100 0 1 {name=l81 lab=R2A_n19}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1010 2 1 {name=R2A_21 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1040 0 1 {name=l82 lab=R2A_n20}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 950 2 1 {name=R2A_22 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 980 0 1 {name=l83 lab=R2A_n21}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 890 2 1 {name=R2A_23 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 920 0 1 {name=l84 lab=R2A_n22}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 830 2 1 {name=R2A_24 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 860 0 1 {name=l85 lab=R2A_n23}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 830 0 0 {name=R2A_25 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 800 0 1 {name=l86 lab=R2A_n24}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 890 0 0 {name=R2A_26 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 860 0 1 {name=l87 lab=R2A_n25}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 950 0 0 {name=R2A_27 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 920 0 1 {name=l88 lab=R2A_n26}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1010 0 0 {name=R2A_28 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 980 0 1 {name=l89 lab=R2A_n27}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1070 0 0 {name=R2A_29 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1040 0 1 {name=l90 lab=R2A_n28}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1130 0 0 {name=R2A_30 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1100 0 1 {name=l91 lab=R2A_n29}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1130 2 1 {name=R2A_31 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1160 0 1 {name=l92 lab=R2A_n30}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1070 2 1 {name=R2A_32 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1100 0 1 {name=l93 lab=R2A_n31}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1010 2 1 {name=R2A_33 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1040 0 1 {name=l94 lab=R2A_n32}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 950 2 1 {name=R2A_34 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 980 0 1 {name=l95 lab=R2A_n33}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 890 2 1 {name=R2A_35 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 920 0 1 {name=l96 lab=R2A_n34}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 830 2 1 {name=R2A_36 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 860 0 1 {name=l97 lab=R2A_n35}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 830 0 0 {name=R2A_37 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 800 0 1 {name=l98 lab=R2A_n36}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 890 0 0 {name=R2A_38 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 860 0 1 {name=l99 lab=R2A_n37}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 950 0 0 {name=R2A_39 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 920 0 1 {name=l100 lab=R2A_n38}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1010 0 0 {name=R2A_40 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 980 0 1 {name=l101 lab=R2A_n39}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1070 0 0 {name=R2A_41 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 1040 0 1 {name=l102 lab=R2A_n40}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1130 0 0 {name=R2A_42 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 1100 0 1 {name=l103 lab=R2A_n41}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 1130 2 1 {name=R2A_43 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1080 1160 0 1 {name=l104 lab=R2A_n42}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 1070 2 1 {name=R2A_44 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1080 1100 0 1 {name=l105 lab=R2A_n43}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 1010 2 1 {name=R2A_45 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1080 1040 0 1 {name=l106 lab=R2A_n44}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 950 2 1 {name=R2A_46 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1080 980 0 1 {name=l107 lab=R2A_n45}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 890 2 1 {name=R2A_47 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1080 920 0 1 {name=l108 lab=R2A_n46}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 830 2 1 {name=R2A_48 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1080 860 0 1 {name=l109 lab=R2A_n47}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1180 830 0 0 {name=R2A_49 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1180 800 0 1 {name=l110 lab=R2A_n48}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1180 890 0 0 {name=R2A_50 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1180 860 0 1 {name=l111 lab=R2A_n49}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1180 950 0 0 {name=R2A_51 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1180 920 0 1 {name=l112 lab=R2A_n50}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1180 1010 0 0 {name=R2A_52 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1180 980 0 1 {name=l113 lab=R2A_n51}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1180 1070 0 0 {name=R2A_53 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1180 1040 0 1 {name=l114 lab=R2A_n52}
C {lab_pin.sym} 360 830 0 0 {name=l115 lab=VSSA}
C {lab_pin.sym} 460 830 0 0 {name=l116 lab=VSSA}
C {lab_pin.sym} 560 830 0 0 {name=l117 lab=VSSA}
C {lab_pin.sym} 660 830 0 0 {name=l118 lab=VSSA}
C {lab_pin.sym} 760 830 0 0 {name=l119 lab=VSSA}
C {lab_pin.sym} 860 830 0 0 {name=l120 lab=VSSA}
C {lab_pin.sym} 960 830 0 0 {name=l121 lab=VSSA}
C {lab_pin.sym} 1060 830 0 0 {name=l122 lab=VSSA}
C {lab_pin.sym} 1160 830 0 0 {name=l123 lab=VSSA}
N 380 1160 480 1160 {}
N 480 800 580 800 {}
N 580 1160 680 1160 {}
N 680 800 780 800 {}
N 780 1160 880 1160 {}
N 880 800 980 800 {}
N 980 1160 1080 1160 {}
N 1080 800 1180 800 {}
N 1180 1100 1180 1180 {}
N 1180 1180 380 1180 {}
N 360 830 360 890 {}
N 360 890 360 950 {}
N 360 950 360 1010 {}
N 360 1010 360 1070 {}
N 360 1070 360 1130 {}
N 460 830 460 890 {}
N 460 890 460 950 {}
N 460 950 460 1010 {}
N 460 1010 460 1070 {}
N 460 1070 460 1130 {}
N 560 830 560 890 {}
N 560 890 560 950 {}
N 560 950 560 1010 {}
N 560 1010 560 1070 {}
N 560 1070 560 1130 {}
N 660 830 660 890 {}
N 660 890 660 950 {}
N 660 950 660 1010 {}
N 660 1010 660 1070 {}
N 660 1070 660 1130 {}
N 760 830 760 890 {}
N 760 890 760 950 {}
N 760 950 760 1010 {}
N 760 1010 760 1070 {}
N 760 1070 760 1130 {}
N 860 830 860 890 {}
N 860 890 860 950 {}
N 860 950 860 1010 {}
N 860 1010 860 1070 {}
N 860 1070 860 1130 {}
N 960 830 960 890 {}
N 960 890 960 950 {}
N 960 950 960 1010 {}
N 960 1010 960 1070 {}
N 960 1070 960 1130 {}
N 1060 830 1060 890 {}
N 1060 890 1060 950 {}
N 1060 950 1060 1010 {}
N 1060 1010 1060 1070 {}
N 1060 1070 1060 1130 {}
N 1160 830 1160 890 {}
N 1160 890 1160 950 {}
N 1160 950 1160 1010 {}
N 1160 1010 1160 1070 {}
C {lab_pin.sym} 380 800 0 1 {name=l124 lab=A}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 830 0 0 {name=R2B_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 890 0 0 {name=R2B_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 860 0 1 {name=l125 lab=R2B_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 950 0 0 {name=R2B_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 920 0 1 {name=l126 lab=R2B_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 1010 0 0 {name=R2B_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 980 0 1 {name=l127 lab=R2B_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 1070 0 0 {name=R2B_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 1040 0 1 {name=l128 lab=R2B_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 1130 0 0 {name=R2B_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 1100 0 1 {name=l129 lab=R2B_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 1130 2 1 {name=R2B_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 1160 0 1 {name=l130 lab=R2B_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 1070 2 1 {name=R2B_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 1100 0 1 {name=l131 lab=R2B_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 1010 2 1 {name=R2B_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 1040 0 1 {name=l132 lab=R2B_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 950 2 1 {name=R2B_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 980 0 1 {name=l133 lab=R2B_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 890 2 1 {name=R2B_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 920 0 1 {name=l134 lab=R2B_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 830 2 1 {name=R2B_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 860 0 1 {name=l135 lab=R2B_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 830 0 0 {name=R2B_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 800 0 1 {name=l136 lab=R2B_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 890 0 0 {name=R2B_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 860 0 1 {name=l137 lab=R2B_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 950 0 0 {name=R2B_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 920 0 1 {name=l138 lab=R2B_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1010 0 0 {name=R2B_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 980 0 1 {name=l139 lab=R2B_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1070 0 0 {name=R2B_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 1040 0 1 {name=l140 lab=R2B_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1130 0 0 {name=R2B_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 1100 0 1 {name=l141 lab=R2B_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1780 1130 2 1 {name=R2B_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1780 1160 0 1 {name=l142 lab=R2B_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1780 1070 2 1 {name=R2B_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1780 1100 0 1 {name=l143 lab=R2B_n19}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1780 1010 2 1 {name=R2B_21 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1780 1040 0 1 {name=l144 lab=R2B_n20}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1780 950 2 1 {name=R2B_22 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1780 980 0 1 {name=l145 lab=R2B_n21}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1780 890 2 1 {name=R2B_23 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1780 920 0 1 {name=l146 lab=R2B_n22}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1780 830 2 1 {name=R2B_24 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1780 860 0 1 {name=l147 lab=R2B_n23}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 830 0 0 {name=R2B_25 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1880 800 0 1 {name=l148 lab=R2B_n24}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 890 0 0 {name=R2B_26 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1880 860 0 1 {name=l149 lab=R2B_n25}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 950 0 0 {name=R2B_27 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1880 920 0 1 {name=l150 lab=R2B_n26}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 1010 0 0 {name=R2B_28 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1880 980 0 1 {name=l151 lab=R2B_n27}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 1070 0 0 {name=R2B_29 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1880 1040 0 1 {name=l152 lab=R2B_n28}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 1130 0 0 {name=R2B_30 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1880 1100 0 1 {name=l153 lab=R2B_n29}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1980 1130 2 1 {name=R2B_31 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1980 1160 0 1 {name=l154 lab=R2B_n30}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1980 1070 2 1 {name=R2B_32 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1980 1100 0 1 {name=l155 lab=R2B_n31}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1980 1010 2 1 {name=R2B_33 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1980 1040 0 1 {name=l156 lab=R2B_n32}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1980 950 2 1 {name=R2B_34 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1980 980 0 1 {name=l157 lab=R2B_n33}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1980 890 2 1 {name=R2B_35 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1980 920 0 1 {name=l158 lab=R2B_n34}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1980 830 2 1 {name=R2B_36 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1980 860 0 1 {name=l159 lab=R2B_n35}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2080 830 0 0 {name=R2B_37 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2080 800 0 1 {name=l160 lab=R2B_n36}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2080 890 0 0 {name=R2B_38 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2080 860 0 1 {name=l161 lab=R2B_n37}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2080 950 0 0 {name=R2B_39 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2080 920 0 1 {name=l162 lab=R2B_n38}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2080 1010 0 0 {name=R2B_40 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2080 980 0 1 {name=l163 lab=R2B_n39}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2080 1070 0 0 {name=R2B_41 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2080 1040 0 1 {name=l164 lab=R2B_n40}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2080 1130 0 0 {name=R2B_42 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2080 1100 0 1 {name=l165 lab=R2B_n41}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2180 1130 2 1 {name=R2B_43 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2180 1160 0 1 {name=l166 lab=R2B_n42}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2180 1070 2 1 {name=R2B_44 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2180 1100 0 1 {name=l167 lab=R2B_n43}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2180 1010 2 1 {name=R2B_45 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2180 1040 0 1 {name=l168 lab=R2B_n44}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2180 950 2 1 {name=R2B_46 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2180 980 0 1 {name=l169 lab=R2B_n45}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2180 890 2 1 {name=R2B_47 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2180 920 0 1 {name=l170 lab=R2B_n46}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2180 830 2 1 {name=R2B_48 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2180 860 0 1 {name=l171 lab=R2B_n47}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2280 830 0 0 {name=R2B_49 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2280 800 0 1 {name=l172 lab=R2B_n48}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2280 890 0 0 {name=R2B_50 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2280 860 0 1 {name=l173 lab=R2B_n49}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2280 950 0 0 {name=R2B_51 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2280 920 0 1 {name=l174 lab=R2B_n50}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2280 1010 0 0 {name=R2B_52 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2280 980 0 1 {name=l175 lab=R2B_n51}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2280 1070 0 0 {name=R2B_53 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2280 1040 0 1 {name=l176 lab=R2B_n52}
C {lab_pin.sym} 1460 830 0 0 {name=l177 lab=VSSA}
C {lab_pin.sym} 1560 830 0 0 {name=l178 lab=VSSA}
C {lab_pin.sym} 1660 830 0 0 {name=l179 lab=VSSA}
C {lab_pin.sym} 1760 830 0 0 {name=l180 lab=VSSA}
C {lab_pin.sym} 1860 830 0 0 {name=l181 lab=VSSA}
C {lab_pin.sym} 1960 830 0 0 {name=l182 lab=VSSA}
C {lab_pin.sym} 2060 830 0 0 {name=l183 lab=VSSA}
C {lab_pin.sym} 2160 830 0 0 {name=l184 lab=VSSA}
C {lab_pin.sym} 2260 830 0 0 {name=l185 lab=VSSA}
N 1480 1160 1580 1160 {}
N 1580 800 1680 800 {}
N 1680 1160 1780 1160 {}
N 1780 800 1880 800 {}
N 1880 1160 1980 1160 {}
N 1980 800 2080 800 {}
N 2080 1160 2180 1160 {}
N 2180 800 2280 800 {}
N 2280 1100 2280 1180 {}
N 2280 1180 1480 1180 {}
N 1460 830 1460 890 {}
N 1460 890 1460 950 {}
N 1460 950 1460 1010 {}
N 1460 1010 1460 1070 {}
N 1460 1070 1460 1130 {}
N 1560 830 1560 890 {}
N 1560 890 1560 950 {}
N 1560 950 1560 1010 {}
N 1560 1010 1560 1070 {}
N 1560 1070 1560 1130 {}
N 1660 830 1660 890 {}
N 1660 890 1660 950 {}
N 1660 950 1660 1010 {}
N 1660 1010 1660 1070 {}
N 1660 1070 1660 1130 {}
N 1760 830 1760 890 {}
N 1760 890 1760 950 {}
N 1760 950 1760 1010 {}
N 1760 1010 1760 1070 {}
N 1760 1070 1760 1130 {}
N 1860 830 1860 890 {}
N 1860 890 1860 950 {}
N 1860 950 1860 1010 {}
N 1860 1010 1860 1070 {}
N 1860 1070 1860 1130 {}
N 1960 830 1960 890 {}
N 1960 890 1960 950 {}
N 1960 950 1960 1010 {}
N 1960 1010 1960 1070 {}
N 1960 1070 1960 1130 {}
N 2060 830 2060 890 {}
N 2060 890 2060 950 {}
N 2060 950 2060 1010 {}
N 2060 1010 2060 1070 {}
N 2060 1070 2060 1130 {}
N 2160 830 2160 890 {}
N 2160 890 2160 950 {}
N 2160 950 2160 1010 {}
N 2160 1010 2160 1070 {}
N 2160 1070 2160 1130 {}
N 2260 830 2260 890 {}
N 2260 890 2260 950 {}
N 2260 950 2260 1010 {}
N 2260 1010 2260 1070 {}
C {lab_pin.sym} 1480 800 0 1 {name=l186 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 2600 250 0 1 {name=MA1 W=0.78 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 250 0 1 {name=l187 lab=A1}
C {lab_pin.sym} 2580 280 0 0 {name=l188 lab=T}
C {lab_pin.sym} 2580 250 0 0 {name=l189 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2340 250 0 0 {name=MA2 W=0.78 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 250 0 0 {name=l190 lab=B1}
C {lab_pin.sym} 2360 280 0 1 {name=l191 lab=T}
C {lab_pin.sym} 2360 250 0 1 {name=l192 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2380 30 0 1 {name=MA3 W=0.97 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 60 0 0 {name=l193 lab=AD}
C {lab_pin.sym} 2400 30 0 1 {name=l194 lab=AD}
C {sky130_fd_pr/pfet_01v8.sym} 2560 30 0 0 {name=MA4 W=0.97 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 60 0 1 {name=l195 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 2560 990 0 0 {name=MA5 W=0.69 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 990 0 0 {name=l196 lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 3040 30 0 1 {name=MPCB W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 60 0 0 {name=l197 lab=NB}
C {lab_pin.sym} 3060 30 0 1 {name=l198 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 3000 990 0 0 {name=MNB W=0.69 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 990 0 0 {name=l199 lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 4100 30 0 0 {name=MPS W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 60 0 1 {name=l200 lab=X}
C {lab_pin.sym} 4080 30 0 0 {name=l201 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4100 990 0 0 {name=MNS2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 990 0 0 {name=l202 lab=A1}
C {sky130_fd_pr/nfet_01v8.sym} 2780 990 0 0 {name=MNS1 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 960 0 1 {name=l203 lab=PG}
C {lab_pin.sym} 2760 990 0 0 {name=l204 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 3220 30 0 0 {name=MPC1 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 60 0 1 {name=l205 lab=IO1}
C {sky130_fd_pr/pfet_01v8.sym} 3480 30 0 1 {name=MPC2 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3460 60 0 0 {name=l206 lab=IO2}
C {lab_pin.sym} 3500 30 0 1 {name=l207 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 3660 30 0 0 {name=MPC3 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 60 0 1 {name=l208 lab=IO3}
C {sky130_fd_pr/pfet_01v8.sym} 3880 30 0 0 {name=MPC4 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 60 0 1 {name=l209 lab=IO4}
C {lab_pin.sym} 3860 30 0 0 {name=l210 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 4320 30 0 0 {name=DUM_MP1_MP2 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 60 0 1 {name=l211 lab=VDDA}
C {lab_pin.sym} 4300 30 0 0 {name=l212 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 4540 990 0 0 {name=DUM_MA1_MA2 W=0.78 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4560 960 0 1 {name=l213 lab=VSSA}
C {lab_pin.sym} 4520 990 0 0 {name=l214 lab=VSSA}
