v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 1640 0 1 {name=p2 lab=VSSA}
C {iopin.sym} -60 0 0 1 {name=p3 lab=PG}
C {opin.sym} 6160 0 0 0 {name=p4 lab=IO1}
C {opin.sym} 6160 40 0 0 {name=p5 lab=IO2}
C {opin.sym} 6160 80 0 0 {name=p6 lab=IO3}
C {opin.sym} 6160 120 0 0 {name=p7 lab=IO4}
N 160 60 160 180 {}
N 160 420 160 1270 {}
N 1480 60 1480 120 {}
N 1480 480 1480 540 {}
N 1480 960 1480 1270 {}
N 4780 60 4780 270 {}
N 4780 330 4780 1270 {}
N 5000 60 5000 270 {}
N 2800 60 2800 270 {}
N 2800 330 2800 1030 {}
N 3460 60 3460 120 {}
N 3460 480 3460 1270 {}
N 5440 60 5440 1270 {}
N 4820 30 4960 30 {}
N 3940 30 4080 30 {}
N 4380 30 4520 30 {}
N 160 1330 160 1640 {}
N 1480 1330 1480 1640 {}
N 380 1580 380 1640 {}
N 1700 1580 1700 1640 {}
N 4780 1330 4780 1640 {}
N 5000 1330 5000 1640 {}
N 2800 1570 2800 1640 {}
N 3460 1330 3460 1640 {}
N 5440 1330 5440 1640 {}
N 3240 1330 3240 1640 {}
N 5880 1330 5880 1640 {}
N 40 1640 160 1640 {}
N 160 1640 380 1640 {}
N 380 1640 1480 1640 {}
N 1480 1640 1700 1640 {}
N 1700 1640 2800 1640 {}
N 2800 1640 3240 1640 {}
N 3240 1640 3460 1640 {}
N 3460 1640 4780 1640 {}
N 4780 1640 5000 1640 {}
N 5000 1640 5440 1640 {}
N 5440 1640 5880 1640 {}
N 160 0 160 -60 {}
N 1480 0 1480 -60 {}
N 4780 0 4780 -60 {}
N 5000 0 5000 -60 {}
N 2800 0 2800 -60 {}
N 3460 0 3460 -60 {}
N 5440 0 5440 -60 {}
N 5220 0 5220 -60 {}
N 3900 0 3900 -60 {}
N 4120 0 4120 -60 {}
N 4340 0 4340 -60 {}
N 4560 0 4560 -60 {}
N 5660 0 5660 -60 {}
N 40 -60 160 -60 {}
N 160 -60 1480 -60 {}
N 1480 -60 2800 -60 {}
N 2800 -60 3460 -60 {}
N 3460 -60 3900 -60 {}
N 3900 -60 4120 -60 {}
N 4120 -60 4340 -60 {}
N 4340 -60 4560 -60 {}
N 4560 -60 4780 -60 {}
N 4780 -60 5000 -60 {}
N 5000 -60 5220 -60 {}
N 5220 -60 5440 -60 {}
N 5440 -60 5660 -60 {}
N 160 30 160 0 {}
N 1480 30 1480 0 {}
N 4780 30 4780 0 {}
N 5000 30 5000 0 {}
N 4780 1300 4780 1330 {}
N 2800 30 2800 0 {}
N 3460 30 3460 0 {}
N 3460 1300 3460 1330 {}
N 5440 30 5440 0 {}
N 5440 1300 5440 1330 {}
N 3240 1300 3240 1330 {}
N 3900 30 3900 0 {}
N 4120 30 4120 0 {}
N 4340 30 4340 0 {}
N 4560 30 4560 0 {}
N 5660 30 5660 0 {}
N 5880 1300 5880 1270 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 30 0 0 {name=MP1 W=3.97 L=4.0 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 60 0 1 {name=l1 lab=A1}
C {lab_pin.sym} 120 30 0 0 {name=l2 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 1460 30 0 0 {name=MP2 W=3.97 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 60 0 1 {name=l3 lab=B1}
C {lab_pin.sym} 1440 30 0 0 {name=l4 lab=PG}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 210 0 0 {name=RSA_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 270 0 0 {name=RSA_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 240 0 1 {name=l5 lab=RSA_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 330 0 0 {name=RSA_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 300 0 1 {name=l6 lab=RSA_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 390 0 0 {name=RSA_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 360 0 1 {name=l7 lab=RSA_n3}
C {lab_pin.sym} 140 210 0 0 {name=l8 lab=VSSA}
N 140 210 140 270 {}
N 140 270 140 330 {}
N 140 330 140 390 {}
C {lab_pin.sym} 160 420 0 1 {name=l9 lab=A}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 150 0 0 {name=RSB_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 210 0 0 {name=RSB_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 180 0 1 {name=l10 lab=RSB_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 270 0 0 {name=RSB_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 240 0 1 {name=l11 lab=RSB_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 330 0 0 {name=RSB_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 300 0 1 {name=l12 lab=RSB_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 390 0 0 {name=RSB_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 360 0 1 {name=l13 lab=RSB_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 450 0 0 {name=RSB_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 420 0 1 {name=l14 lab=RSB_n5}
C {lab_pin.sym} 1460 150 0 0 {name=l15 lab=VSSA}
N 1460 150 1460 210 {}
N 1460 210 1460 270 {}
N 1460 270 1460 330 {}
N 1460 330 1460 390 {}
N 1460 390 1460 450 {}
C {lab_pin.sym} 1480 480 0 1 {name=l16 lab=B}
C {sky130_fd_pr/pnp_05v5.sym} 140 1300 0 0 {name=Q1 m=1 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 120 1300 0 0 {name=l17 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 570 0 0 {name=R1_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 630 0 0 {name=R1_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 600 0 1 {name=l18 lab=R1_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 690 0 0 {name=R1_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 660 0 1 {name=l19 lab=R1_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 750 0 0 {name=R1_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 720 0 1 {name=l20 lab=R1_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 810 0 0 {name=R1_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 780 0 1 {name=l21 lab=R1_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 870 0 0 {name=R1_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 840 0 1 {name=l22 lab=R1_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 930 0 0 {name=R1_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 900 0 1 {name=l23 lab=R1_n6}
C {lab_pin.sym} 1460 570 0 0 {name=l24 lab=VSSA}
N 1460 570 1460 630 {}
N 1460 630 1460 690 {}
N 1460 690 1460 750 {}
N 1460 750 1460 810 {}
N 1460 810 1460 870 {}
N 1460 870 1460 930 {}
C {lab_pin.sym} 1480 960 0 1 {name=l25 lab=E2}
C {sky130_fd_pr/pnp_05v5.sym} 1460 1300 0 0 {name=Q2 m=8 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 1440 1300 0 0 {name=l26 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1050 0 0 {name=R2A_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1110 0 0 {name=R2A_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1080 0 1 {name=l27 lab=R2A_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1170 0 0 {name=R2A_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1140 0 1 {name=l28 lab=R2A_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1230 0 0 {name=R2A_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1200 0 1 {name=l29 lab=R2A_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1290 0 0 {name=R2A_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1260 0 1 {name=l30 lab=R2A_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1350 0 0 {name=R2A_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1320 0 1 {name=l31 lab=R2A_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1410 0 0 {name=R2A_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1380 0 1 {name=l32 lab=R2A_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1470 0 0 {name=R2A_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1440 0 1 {name=l33 lab=R2A_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1530 0 0 {name=R2A_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1500 0 1 {name=l34 lab=R2A_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1530 2 1 {name=R2A_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1560 0 1 {name=l35 lab=R2A_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1470 2 1 {name=R2A_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1500 0 1 {name=l36 lab=R2A_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1410 2 1 {name=R2A_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1440 0 1 {name=l37 lab=R2A_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1350 2 1 {name=R2A_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1380 0 1 {name=l38 lab=R2A_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1290 2 1 {name=R2A_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1320 0 1 {name=l39 lab=R2A_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1230 2 1 {name=R2A_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1260 0 1 {name=l40 lab=R2A_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1170 2 1 {name=R2A_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1200 0 1 {name=l41 lab=R2A_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1110 2 1 {name=R2A_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1140 0 1 {name=l42 lab=R2A_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1050 2 1 {name=R2A_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1080 0 1 {name=l43 lab=R2A_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1050 0 0 {name=R2A_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1020 0 1 {name=l44 lab=R2A_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1110 0 0 {name=R2A_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1080 0 1 {name=l45 lab=R2A_n19}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1170 0 0 {name=R2A_21 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1140 0 1 {name=l46 lab=R2A_n20}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1230 0 0 {name=R2A_22 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1200 0 1 {name=l47 lab=R2A_n21}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1290 0 0 {name=R2A_23 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1260 0 1 {name=l48 lab=R2A_n22}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1350 0 0 {name=R2A_24 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1320 0 1 {name=l49 lab=R2A_n23}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1410 0 0 {name=R2A_25 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1380 0 1 {name=l50 lab=R2A_n24}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1470 0 0 {name=R2A_26 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1440 0 1 {name=l51 lab=R2A_n25}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1530 0 0 {name=R2A_27 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1500 0 1 {name=l52 lab=R2A_n26}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1530 2 1 {name=R2A_28 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1560 0 1 {name=l53 lab=R2A_n27}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1470 2 1 {name=R2A_29 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1500 0 1 {name=l54 lab=R2A_n28}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1410 2 1 {name=R2A_30 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1440 0 1 {name=l55 lab=R2A_n29}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1350 2 1 {name=R2A_31 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1380 0 1 {name=l56 lab=R2A_n30}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1290 2 1 {name=R2A_32 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1320 0 1 {name=l57 lab=R2A_n31}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1230 2 1 {name=R2A_33 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1260 0 1 {name=l58 lab=R2A_n32}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1170 2 1 {name=R2A_34 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1200 0 1 {name=l59 lab=R2A_n33}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1110 2 1 {name=R2A_35 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1140 0 1 {name=l60 lab=R2A_n34}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1050 2 1 {name=R2A_36 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1080 0 1 {name=l61 lab=R2A_n35}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1050 0 0 {name=R2A_37 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1020 0 1 {name=l62 lab=R2A_n36}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1110 0 0 {name=R2A_38 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1080 0 1 {name=l63 lab=R2A_n37}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1170 0 0 {name=R2A_39 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1140 0 1 {name=l64 lab=R2A_n38}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1230 0 0 {name=R2A_40 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1200 0 1 {name=l65 lab=R2A_n39}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1290 0 0 {name=R2A_41 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1260 0 1 {name=l66 lab=R2A_n40}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1350 0 0 {name=R2A_42 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1320 0 1 {name=l67 lab=R2A_n41}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1410 0 0 {name=R2A_43 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1380 0 1 {name=l68 lab=R2A_n42}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1470 0 0 {name=R2A_44 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1440 0 1 {name=l69 lab=R2A_n43}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1530 0 0 {name=R2A_45 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1500 0 1 {name=l70 lab=R2A_n44}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1530 2 1 {name=R2A_46 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1560 0 1 {name=l71 lab=R2A_n45}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1470 2 1 {name=R2A_47 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1500 0 1 {name=l72 lab=R2A_n46}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1410 2 1 {name=R2A_48 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1440 0 1 {name=l73 lab=R2A_n47}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1350 2 1 {name=R2A_49 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1380 0 1 {name=l74 lab=R2A_n48}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1290 2 1 {name=R2A_50 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1320 0 1 {name=l75 lab=R2A_n49}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1230 2 1 {name=R2A_51 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1260 0 1 {name=l76 lab=R2A_n50}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1170 2 1 {name=R2A_52 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1200 0 1 {name=l77 lab=R2A_n51}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1110 2 1 {name=R2A_53 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1140 0 1 {name=l78 lab=R2A_n52}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1050 2 1 {name=R2A_54 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1080 0 1 {name=l79 lab=R2A_n53}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1050 0 0 {name=R2A_55 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 1020 0 1 {name=l80 lab=R2A_n54}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1110 0 0 {name=R2A_56 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 1080 0 1 {name=l81 lab=R2A_n55}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1170 0 0 {name=R2A_57 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 1140 0 1 {name=l82 lab=R2A_n56}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1230 0 0 {name=R2A_58 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 1200 0 1 {name=l83 lab=R2A_n57}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1290 0 0 {name=R2A_59 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 1260 0 1 {name=l84 lab=R2A_n58}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1350 0 0 {name=R2A_60 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 1320 0 1 {name=l85 lab=R2A_n59}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1410 0 0 {name=R2A_61 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 1380 0 1 {name=l86 lab=R2A_n60}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1470 0 0 {name=R2A_62 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 1440 0 1 {name=l87 lab=R2A_n61}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1530 0 0 {name=R2A_63 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 1500 0 1 {name=l88 lab=R2A_n62}
C {lab_pin.sym} 360 1050 0 0 {name=l89 lab=VSSA}
C {lab_pin.sym} 460 1050 0 0 {name=l90 lab=VSSA}
C {lab_pin.sym} 560 1050 0 0 {name=l91 lab=VSSA}
C {lab_pin.sym} 660 1050 0 0 {name=l92 lab=VSSA}
C {lab_pin.sym} 760 1050 0 0 {name=l93 lab=VSSA}
C {lab_pin.sym} 860 1050 0 0 {name=l94 lab=VSSA}
C {lab_pin.sym} 960 1050 0 0 {name=l95 lab=VSSA}
N 380 1560 480 1560 {}
N 480 1020 580 1020 {}
N 580 1560 680 1560 {}
N 680 1020 780 1020 {}
N 780 1560 880 1560 {}
N 880 1020 980 1020 {}
N 980 1560 980 1580 {}
N 980 1580 380 1580 {}
N 360 1050 360 1110 {}
N 360 1110 360 1170 {}
N 360 1170 360 1230 {}
N 360 1230 360 1290 {}
N 360 1290 360 1350 {}
N 360 1350 360 1410 {}
N 360 1410 360 1470 {}
N 360 1470 360 1530 {}
N 460 1050 460 1110 {}
N 460 1110 460 1170 {}
N 460 1170 460 1230 {}
N 460 1230 460 1290 {}
N 460 1290 460 1350 {}
N 460 1350 460 1410 {}
N 460 1410 460 1470 {}
N 460 1470 460 1530 {}
N 560 1050 560 1110 {}
N 560 1110 560 1170 {}
N 560 1170 560 1230 {}
N 560 1230 560 1290 {}
N 560 1290 560 1350 {}
N 560 1350 560 1410 {}
N 560 1410 560 1470 {}
N 560 1470 560 1530 {}
N 660 1050 660 1110 {}
N 660 1110 660 1170 {}
N 660 1170 660 1230 {}
N 660 1230 660 1290 {}
N 660 1290 660 1350 {}
N 660 1350 660 1410 {}
N 660 1410 660 1470 {}
N 660 1470 660 1530 {}
N 760 1050 760 1110 {}
N 760 1110 760 1170 {}
N 760 1170 760 1230 {}
N 760 1230 760 1290 {}
N 760 1290 760 1350 {}
N 760 1350 760 1410 {}
N 760 1410 760 1470 {}
N 760 1470 760 1530 {}
N 860 1050 860 1110 {}
N 860 1110 860 1170 {}
N 860 1170 860 1230 {}
N 860 1230 860 1290 {}
N 860 1290 860 1350 {}
N 860 1350 860 1410 {}
N 860 1410 860 1470 {}
N 860 1470 860 1530 {}
N 960 1050 960 1110 {}
N 960 1110 960 1170 {}
N 960 1170 960 1230 {}
N 960 1230 960 1290 {}
N 960 1290 960 1350 {}
N 960 1350 960 1410 {}
N 960 1410 960 1470 {}
N 960 1470 960 1530 {}
C {lab_pin.sym} 380 1020 0 1 {name=l96 lab=A}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1050 0 0 {name=R2B_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1110 0 0 {name=R2B_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 1080 0 1 {name=l97 lab=R2B_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1170 0 0 {name=R2B_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 1140 0 1 {name=l98 lab=R2B_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1230 0 0 {name=R2B_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 1200 0 1 {name=l99 lab=R2B_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1290 0 0 {name=R2B_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 1260 0 1 {name=l100 lab=R2B_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1350 0 0 {name=R2B_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 1320 0 1 {name=l101 lab=R2B_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1410 0 0 {name=R2B_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 1380 0 1 {name=l102 lab=R2B_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1470 0 0 {name=R2B_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 1440 0 1 {name=l103 lab=R2B_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1530 0 0 {name=R2B_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 1500 0 1 {name=l104 lab=R2B_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1530 2 1 {name=R2B_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1560 0 1 {name=l105 lab=R2B_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1470 2 1 {name=R2B_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1500 0 1 {name=l106 lab=R2B_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1410 2 1 {name=R2B_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1440 0 1 {name=l107 lab=R2B_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1350 2 1 {name=R2B_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1380 0 1 {name=l108 lab=R2B_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1290 2 1 {name=R2B_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1320 0 1 {name=l109 lab=R2B_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1230 2 1 {name=R2B_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1260 0 1 {name=l110 lab=R2B_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1170 2 1 {name=R2B_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1200 0 1 {name=l111 lab=R2B_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1110 2 1 {name=R2B_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1140 0 1 {name=l112 lab=R2B_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1050 2 1 {name=R2B_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1080 0 1 {name=l113 lab=R2B_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1050 0 0 {name=R2B_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 1020 0 1 {name=l114 lab=R2B_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1110 0 0 {name=R2B_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 1080 0 1 {name=l115 lab=R2B_n19}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1170 0 0 {name=R2B_21 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 1140 0 1 {name=l116 lab=R2B_n20}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1230 0 0 {name=R2B_22 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 1200 0 1 {name=l117 lab=R2B_n21}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1290 0 0 {name=R2B_23 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 1260 0 1 {name=l118 lab=R2B_n22}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1350 0 0 {name=R2B_24 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 1320 0 1 {name=l119 lab=R2B_n23}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1410 0 0 {name=R2B_25 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 1380 0 1 {name=l120 lab=R2B_n24}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1470 0 0 {name=R2B_26 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 1440 0 1 {name=l121 lab=R2B_n25}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1530 0 0 {name=R2B_27 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 1500 0 1 {name=l122 lab=R2B_n26}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1530 2 1 {name=R2B_28 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 1560 0 1 {name=l123 lab=R2B_n27}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1470 2 1 {name=R2B_29 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 1500 0 1 {name=l124 lab=R2B_n28}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1410 2 1 {name=R2B_30 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 1440 0 1 {name=l125 lab=R2B_n29}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1350 2 1 {name=R2B_31 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 1380 0 1 {name=l126 lab=R2B_n30}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1290 2 1 {name=R2B_32 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 1320 0 1 {name=l127 lab=R2B_n31}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1230 2 1 {name=R2B_33 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 1260 0 1 {name=l128 lab=R2B_n32}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1170 2 1 {name=R2B_34 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 1200 0 1 {name=l129 lab=R2B_n33}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1110 2 1 {name=R2B_35 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 1140 0 1 {name=l130 lab=R2B_n34}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1050 2 1 {name=R2B_36 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 1080 0 1 {name=l131 lab=R2B_n35}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1050 0 0 {name=R2B_37 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2100 1020 0 1 {name=l132 lab=R2B_n36}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1110 0 0 {name=R2B_38 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2100 1080 0 1 {name=l133 lab=R2B_n37}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1170 0 0 {name=R2B_39 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2100 1140 0 1 {name=l134 lab=R2B_n38}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1230 0 0 {name=R2B_40 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2100 1200 0 1 {name=l135 lab=R2B_n39}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1290 0 0 {name=R2B_41 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2100 1260 0 1 {name=l136 lab=R2B_n40}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1350 0 0 {name=R2B_42 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2100 1320 0 1 {name=l137 lab=R2B_n41}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1410 0 0 {name=R2B_43 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2100 1380 0 1 {name=l138 lab=R2B_n42}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1470 0 0 {name=R2B_44 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2100 1440 0 1 {name=l139 lab=R2B_n43}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1530 0 0 {name=R2B_45 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2100 1500 0 1 {name=l140 lab=R2B_n44}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1530 2 1 {name=R2B_46 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 1560 0 1 {name=l141 lab=R2B_n45}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1470 2 1 {name=R2B_47 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 1500 0 1 {name=l142 lab=R2B_n46}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1410 2 1 {name=R2B_48 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 1440 0 1 {name=l143 lab=R2B_n47}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1350 2 1 {name=R2B_49 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 1380 0 1 {name=l144 lab=R2B_n48}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1290 2 1 {name=R2B_50 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 1320 0 1 {name=l145 lab=R2B_n49}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1230 2 1 {name=R2B_51 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 1260 0 1 {name=l146 lab=R2B_n50}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1170 2 1 {name=R2B_52 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 1200 0 1 {name=l147 lab=R2B_n51}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1110 2 1 {name=R2B_53 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 1140 0 1 {name=l148 lab=R2B_n52}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1050 2 1 {name=R2B_54 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 1080 0 1 {name=l149 lab=R2B_n53}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 1050 0 0 {name=R2B_55 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2300 1020 0 1 {name=l150 lab=R2B_n54}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 1110 0 0 {name=R2B_56 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2300 1080 0 1 {name=l151 lab=R2B_n55}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 1170 0 0 {name=R2B_57 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2300 1140 0 1 {name=l152 lab=R2B_n56}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 1230 0 0 {name=R2B_58 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2300 1200 0 1 {name=l153 lab=R2B_n57}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 1290 0 0 {name=R2B_59 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2300 1260 0 1 {name=l154 lab=R2B_n58}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 1350 0 0 {name=R2B_60 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2300 1320 0 1 {name=l155 lab=R2B_n59}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 1410 0 0 {name=R2B_61 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2300 1380 0 1 {name=l156 lab=R2B_n60}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 1470 0 0 {name=R2B_62 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2300 1440 0 1 {name=l157 lab=R2B_n61}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 1530 0 0 {name=R2B_63 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2300 1500 0 1 {name=l158 lab=R2B_n62}
C {lab_pin.sym} 1680 1050 0 0 {name=l159 lab=VSSA}
C {lab_pin.sym} 1780 1050 0 0 {name=l160 lab=VSSA}
C {lab_pin.sym} 1880 1050 0 0 {name=l161 lab=VSSA}
C {lab_pin.sym} 1980 1050 0 0 {name=l162 lab=VSSA}
C {lab_pin.sym} 2080 1050 0 0 {name=l163 lab=VSSA}
C {lab_pin.sym} 2180 1050 0 0 {name=l164 lab=VSSA}
C {lab_pin.sym} 2280 1050 0 0 {name=l165 lab=VSSA}
N 1700 1560 1800 1560 {}
N 1800 1020 1900 1020 {}
N 1900 1560 2000 1560 {}
N 2000 1020 2100 1020 {}
N 2100 1560 2200 1560 {}
N 2200 1020 2300 1020 {}
N 2300 1560 2300 1580 {}
N 2300 1580 1700 1580 {}
N 1680 1050 1680 1110 {}
N 1680 1110 1680 1170 {}
N 1680 1170 1680 1230 {}
N 1680 1230 1680 1290 {}
N 1680 1290 1680 1350 {}
N 1680 1350 1680 1410 {}
N 1680 1410 1680 1470 {}
N 1680 1470 1680 1530 {}
N 1780 1050 1780 1110 {}
N 1780 1110 1780 1170 {}
N 1780 1170 1780 1230 {}
N 1780 1230 1780 1290 {}
N 1780 1290 1780 1350 {}
N 1780 1350 1780 1410 {}
N 1780 1410 1780 1470 {}
N 1780 1470 1780 1530 {}
N 1880 1050 1880 1110 {}
N 1880 1110 1880 1170 {}
N 1880 1170 1880 1230 {}
N 1880 1230 1880 1290 {}
N 1880 1290 1880 1350 {}
N 1880 1350 1880 1410 {}
N 1880 1410 1880 1470 {}
N 1880 1470 1880 1530 {}
N 1980 1050 1980 1110 {}
N 1980 1110 1980 1170 {}
N 1980 1170 1980 1230 {}
N 1980 1230 1980 1290 {}
N 1980 1290 1980 1350 {}
N 1980 1350 1980 1410 {}
N 1980 1410 1980 1470 {}
N 1980 1470 1980 1530 {}
N 2080 1050 2080 1110 {}
N 2080 1110 2080 1170 {}
N 2080 1170 2080 1230 {}
N 2080 1230 2080 1290 {}
N 2080 1290 2080 1350 {}
N 2080 1350 2080 1410 {}
N 2080 1410 2080 1470 {}
N 2080 1470 2080 1530 {}
N 2180 1050 2180 1110 {}
N 2180 1110 2180 1170 {}
N 2180 1170 2180 1230 {}
N 2180 1230 2180 1290 {}
N 2180 1290 2180 1350 {}
N 2180 1350 2180 1410 {}
N 2180 1410 2180 1470 {}
N 2180 1470 2180 1530 {}
N 2280 1050 2280 1110 {}
N 2280 1110 2280 1170 {}
N 2280 1170 2280 1230 {}
N 2280 1230 2280 1290 {}
N 2280 1290 2280 1350 {}
N 2280 1350 2280 1410 {}
N 2280 1410 2280 1470 {}
N 2280 1470 2280 1530 {}
C {lab_pin.sym} 1700 1020 0 1 {name=l166 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 4760 300 0 0 {name=MA1 W=1.0 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4740 300 0 0 {name=l167 lab=A1}
C {lab_pin.sym} 4780 330 0 1 {name=l168 lab=T}
C {lab_pin.sym} 4780 300 0 1 {name=l169 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5020 300 0 1 {name=MA2 W=1.0 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5040 300 0 1 {name=l170 lab=B1}
C {lab_pin.sym} 5000 330 0 0 {name=l171 lab=T}
C {lab_pin.sym} 5000 300 0 0 {name=l172 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 4800 30 0 1 {name=MA3 W=8.0 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 60 0 0 {name=l173 lab=AD}
C {lab_pin.sym} 4820 30 0 1 {name=l174 lab=AD}
C {sky130_fd_pr/pfet_01v8.sym} 4980 30 0 0 {name=MA4 W=8.0 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5000 60 0 1 {name=l175 lab=O1}
C {sky130_fd_pr/nfet_01v8.sym} 4760 1300 0 0 {name=MA5 W=0.42 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4740 1300 0 0 {name=l176 lab=NB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 1300 0 0 {name=CC W=13.5 L=13.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 5000 1270 0 1 {name=l177 lab=O1}
C {sky130_fd_pr/nfet_01v8.sym} 2780 300 0 0 {name=MO W=2.0 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 300 0 0 {name=l178 lab=O1}
C {lab_pin.sym} 2800 330 0 1 {name=l179 lab=OS}
C {lab_pin.sym} 2800 300 0 1 {name=l180 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2800 1060 0 0 {name=RO_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2800 1120 0 0 {name=RO_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2800 1090 0 1 {name=l181 lab=RO_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2800 1180 0 0 {name=RO_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2800 1150 0 1 {name=l182 lab=RO_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2800 1240 0 0 {name=RO_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2800 1210 0 1 {name=l183 lab=RO_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2800 1300 0 0 {name=RO_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2800 1270 0 1 {name=l184 lab=RO_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2800 1360 0 0 {name=RO_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2800 1330 0 1 {name=l185 lab=RO_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2800 1420 0 0 {name=RO_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2800 1390 0 1 {name=l186 lab=RO_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2800 1480 0 0 {name=RO_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2800 1450 0 1 {name=l187 lab=RO_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2800 1540 0 0 {name=RO_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2800 1510 0 1 {name=l188 lab=RO_n8}
C {lab_pin.sym} 2780 1060 0 0 {name=l189 lab=VSSA}
N 2780 1060 2780 1120 {}
N 2780 1120 2780 1180 {}
N 2780 1180 2780 1240 {}
N 2780 1240 2780 1300 {}
N 2780 1300 2780 1360 {}
N 2780 1360 2780 1420 {}
N 2780 1420 2780 1480 {}
N 2780 1480 2780 1540 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 30 0 0 {name=MPD W=3.97 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 60 0 1 {name=l190 lab=PG}
C {lab_pin.sym} 2760 30 0 0 {name=l191 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 3440 30 0 0 {name=MPT W=3.97 L=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3460 60 0 1 {name=l192 lab=NB1}
C {lab_pin.sym} 3420 30 0 0 {name=l193 lab=PG}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3460 150 0 0 {name=RT_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3460 210 0 0 {name=RT_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 3460 180 0 1 {name=l194 lab=RT_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3460 270 0 0 {name=RT_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 3460 240 0 1 {name=l195 lab=RT_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3460 330 0 0 {name=RT_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 3460 300 0 1 {name=l196 lab=RT_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3460 390 0 0 {name=RT_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 3460 360 0 1 {name=l197 lab=RT_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3460 450 0 0 {name=RT_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 3460 420 0 1 {name=l198 lab=RT_n5}
C {lab_pin.sym} 3440 150 0 0 {name=l199 lab=VSSA}
N 3440 150 3440 210 {}
N 3440 210 3440 270 {}
N 3440 270 3440 330 {}
N 3440 330 3440 390 {}
N 3440 390 3440 450 {}
C {lab_pin.sym} 3460 480 0 1 {name=l200 lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 3440 1300 0 0 {name=MNB W=0.42 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1300 0 0 {name=l201 lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 5420 30 0 0 {name=MPS W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5440 60 0 1 {name=l202 lab=X}
C {lab_pin.sym} 5400 30 0 0 {name=l203 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5420 1300 0 0 {name=MNS2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5400 1300 0 0 {name=l204 lab=A1}
C {sky130_fd_pr/nfet_01v8.sym} 3220 1300 0 0 {name=MNS1 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 1270 0 1 {name=l205 lab=PG}
C {lab_pin.sym} 3200 1300 0 0 {name=l206 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 5200 30 0 0 {name=MNS3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5180 30 0 0 {name=l207 lab=X}
C {lab_pin.sym} 5220 60 0 1 {name=l208 lab=O1}
C {lab_pin.sym} 5220 30 0 1 {name=l209 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3920 30 0 1 {name=MPC1 W=3.97 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 60 0 0 {name=l210 lab=IO1}
C {lab_pin.sym} 3940 30 0 1 {name=l211 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 4100 30 0 0 {name=MPC2 W=3.97 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 60 0 1 {name=l212 lab=IO2}
C {sky130_fd_pr/pfet_01v8.sym} 4360 30 0 1 {name=MPC3 W=3.97 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 60 0 0 {name=l213 lab=IO3}
C {lab_pin.sym} 4380 30 0 1 {name=l214 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 4540 30 0 0 {name=MPC4 W=3.97 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4560 60 0 1 {name=l215 lab=IO4}
C {sky130_fd_pr/pfet_01v8.sym} 5640 30 0 0 {name=DUM_MP1_MP2 W=3.97 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5660 60 0 1 {name=l216 lab=VDDA}
C {lab_pin.sym} 5620 30 0 0 {name=l217 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 5860 1300 0 0 {name=DUM_MA1_MA2 W=1 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5880 1270 0 1 {name=l218 lab=VSSA}
C {lab_pin.sym} 5840 1300 0 0 {name=l219 lab=VSSA}
