v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 1780 0 1 {name=p2 lab=VSSA}
C {iopin.sym} -60 0 0 1 {name=p3 lab=PG}
C {opin.sym} 4840 0 0 0 {name=p4 lab=IO1}
C {opin.sym} 4840 40 0 0 {name=p5 lab=IO2}
C {opin.sym} 4840 80 0 0 {name=p6 lab=IO3}
C {opin.sym} 4840 120 0 0 {name=p7 lab=IO4}
N 160 60 160 120 {}
N 160 740 160 1410 {}
N 1260 60 1260 120 {}
N 1260 740 1260 800 {}
N 1260 1100 1260 1410 {}
N 2580 60 2580 400 {}
N 2580 460 2580 1410 {}
N 2360 60 2360 400 {}
N 3020 60 3020 1410 {}
N 4120 60 4120 1410 {}
N 2400 30 2540 30 {}
N 3060 30 3200 30 {}
N 3500 30 3640 30 {}
N 160 1470 160 1780 {}
N 1260 1470 1260 1780 {}
N 380 1720 380 1780 {}
N 1480 1720 1480 1780 {}
N 2580 1470 2580 1780 {}
N 3020 1470 3020 1780 {}
N 4120 1470 4120 1780 {}
N 2800 1470 2800 1780 {}
N 4560 1470 4560 1780 {}
N 40 1780 160 1780 {}
N 160 1780 380 1780 {}
N 380 1780 1260 1780 {}
N 1260 1780 1480 1780 {}
N 1480 1780 2580 1780 {}
N 2580 1780 2800 1780 {}
N 2800 1780 3020 1780 {}
N 3020 1780 4120 1780 {}
N 4120 1780 4560 1780 {}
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
N 2580 1440 2580 1470 {}
N 3020 30 3020 0 {}
N 3020 1440 3020 1470 {}
N 4120 30 4120 0 {}
N 4120 1440 4120 1470 {}
N 2800 1440 2800 1470 {}
N 3240 30 3240 0 {}
N 3460 30 3460 0 {}
N 3680 30 3680 0 {}
N 3900 30 3900 0 {}
N 4340 30 4340 0 {}
N 4560 1440 4560 1410 {}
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 390 0 0 {name=RSA_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 360 0 1 {name=l8 lab=RSA_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 450 0 0 {name=RSA_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 420 0 1 {name=l9 lab=RSA_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 510 0 0 {name=RSA_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 480 0 1 {name=l10 lab=RSA_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 570 0 0 {name=RSA_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 540 0 1 {name=l11 lab=RSA_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 630 0 0 {name=RSA_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 600 0 1 {name=l12 lab=RSA_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 690 0 0 {name=RSA_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 660 0 1 {name=l13 lab=RSA_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 690 2 1 {name=RSA_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 720 0 1 {name=l14 lab=RSA_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 630 2 1 {name=RSA_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 660 0 1 {name=l15 lab=RSA_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 570 2 1 {name=RSA_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 600 0 1 {name=l16 lab=RSA_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 510 2 1 {name=RSA_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 540 0 1 {name=l17 lab=RSA_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 450 2 1 {name=RSA_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 480 0 1 {name=l18 lab=RSA_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 390 2 1 {name=RSA_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 420 0 1 {name=l19 lab=RSA_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 330 2 1 {name=RSA_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 360 0 1 {name=l20 lab=RSA_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 270 2 1 {name=RSA_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 300 0 1 {name=l21 lab=RSA_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 210 2 1 {name=RSA_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 240 0 1 {name=l22 lab=RSA_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 150 2 1 {name=RSA_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 180 0 1 {name=l23 lab=RSA_n19}
C {lab_pin.sym} 140 150 0 0 {name=l24 lab=VSSA}
C {lab_pin.sym} 240 150 0 0 {name=l25 lab=VSSA}
N 160 720 260 720 {}
N 260 120 300 120 {}
N 300 120 300 740 {}
N 300 740 160 740 {}
N 140 150 140 210 {}
N 140 210 140 270 {}
N 140 270 140 330 {}
N 140 330 140 390 {}
N 140 390 140 450 {}
N 140 450 140 510 {}
N 140 510 140 570 {}
N 140 570 140 630 {}
N 140 630 140 690 {}
N 240 150 240 210 {}
N 240 210 240 270 {}
N 240 270 240 330 {}
N 240 330 240 390 {}
N 240 390 240 450 {}
N 240 450 240 510 {}
N 240 510 240 570 {}
N 240 570 240 630 {}
N 240 630 240 690 {}
C {lab_pin.sym} 160 740 0 1 {name=l26 lab=A}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 150 0 0 {name=RSB_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 210 0 0 {name=RSB_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 180 0 1 {name=l27 lab=RSB_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 270 0 0 {name=RSB_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 240 0 1 {name=l28 lab=RSB_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 330 0 0 {name=RSB_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 300 0 1 {name=l29 lab=RSB_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 390 0 0 {name=RSB_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 360 0 1 {name=l30 lab=RSB_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 450 0 0 {name=RSB_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 420 0 1 {name=l31 lab=RSB_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 510 0 0 {name=RSB_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 480 0 1 {name=l32 lab=RSB_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 570 0 0 {name=RSB_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 540 0 1 {name=l33 lab=RSB_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 630 0 0 {name=RSB_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 600 0 1 {name=l34 lab=RSB_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 690 0 0 {name=RSB_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 660 0 1 {name=l35 lab=RSB_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1360 690 2 1 {name=RSB_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1360 720 0 1 {name=l36 lab=RSB_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1360 630 2 1 {name=RSB_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1360 660 0 1 {name=l37 lab=RSB_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1360 570 2 1 {name=RSB_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1360 600 0 1 {name=l38 lab=RSB_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1360 510 2 1 {name=RSB_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1360 540 0 1 {name=l39 lab=RSB_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1360 450 2 1 {name=RSB_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1360 480 0 1 {name=l40 lab=RSB_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1360 390 2 1 {name=RSB_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1360 420 0 1 {name=l41 lab=RSB_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1360 330 2 1 {name=RSB_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1360 360 0 1 {name=l42 lab=RSB_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1360 270 2 1 {name=RSB_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1360 300 0 1 {name=l43 lab=RSB_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1360 210 2 1 {name=RSB_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1360 240 0 1 {name=l44 lab=RSB_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1360 150 2 1 {name=RSB_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1360 180 0 1 {name=l45 lab=RSB_n19}
C {lab_pin.sym} 1240 150 0 0 {name=l46 lab=VSSA}
C {lab_pin.sym} 1340 150 0 0 {name=l47 lab=VSSA}
N 1260 720 1360 720 {}
N 1360 120 1400 120 {}
N 1400 120 1400 740 {}
N 1400 740 1260 740 {}
N 1240 150 1240 210 {}
N 1240 210 1240 270 {}
N 1240 270 1240 330 {}
N 1240 330 1240 390 {}
N 1240 390 1240 450 {}
N 1240 450 1240 510 {}
N 1240 510 1240 570 {}
N 1240 570 1240 630 {}
N 1240 630 1240 690 {}
N 1340 150 1340 210 {}
N 1340 210 1340 270 {}
N 1340 270 1340 330 {}
N 1340 330 1340 390 {}
N 1340 390 1340 450 {}
N 1340 450 1340 510 {}
N 1340 510 1340 570 {}
N 1340 570 1340 630 {}
N 1340 630 1340 690 {}
C {lab_pin.sym} 1260 740 0 1 {name=l48 lab=B}
C {sky130_fd_pr/pnp_05v5.sym} 140 1440 0 0 {name=Q1 m=1 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 120 1440 0 0 {name=l49 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 830 0 0 {name=R1_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 890 0 0 {name=R1_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 860 0 1 {name=l50 lab=R1_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 950 0 0 {name=R1_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 920 0 1 {name=l51 lab=R1_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 1010 0 0 {name=R1_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 980 0 1 {name=l52 lab=R1_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1260 1070 0 0 {name=R1_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1260 1040 0 1 {name=l53 lab=R1_n4}
C {lab_pin.sym} 1240 830 0 0 {name=l54 lab=VSSA}
N 1240 830 1240 890 {}
N 1240 890 1240 950 {}
N 1240 950 1240 1010 {}
N 1240 1010 1240 1070 {}
C {lab_pin.sym} 1260 1100 0 1 {name=l55 lab=E2}
C {sky130_fd_pr/pnp_05v5.sym} 1240 1440 0 0 {name=Q2 m=8 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 1220 1440 0 0 {name=l56 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1190 0 0 {name=R2A_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1250 0 0 {name=R2A_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1220 0 1 {name=l57 lab=R2A_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1310 0 0 {name=R2A_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1280 0 1 {name=l58 lab=R2A_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1370 0 0 {name=R2A_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1340 0 1 {name=l59 lab=R2A_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1430 0 0 {name=R2A_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1400 0 1 {name=l60 lab=R2A_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1490 0 0 {name=R2A_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1460 0 1 {name=l61 lab=R2A_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1550 0 0 {name=R2A_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1520 0 1 {name=l62 lab=R2A_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1610 0 0 {name=R2A_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1580 0 1 {name=l63 lab=R2A_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1670 0 0 {name=R2A_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1640 0 1 {name=l64 lab=R2A_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1670 2 1 {name=R2A_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1700 0 1 {name=l65 lab=R2A_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1610 2 1 {name=R2A_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1640 0 1 {name=l66 lab=R2A_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1550 2 1 {name=R2A_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1580 0 1 {name=l67 lab=R2A_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1490 2 1 {name=R2A_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1520 0 1 {name=l68 lab=R2A_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1430 2 1 {name=R2A_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1460 0 1 {name=l69 lab=R2A_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1370 2 1 {name=R2A_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1400 0 1 {name=l70 lab=R2A_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1310 2 1 {name=R2A_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1340 0 1 {name=l71 lab=R2A_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1250 2 1 {name=R2A_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1280 0 1 {name=l72 lab=R2A_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1190 2 1 {name=R2A_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1220 0 1 {name=l73 lab=R2A_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1190 0 0 {name=R2A_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1160 0 1 {name=l74 lab=R2A_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1250 0 0 {name=R2A_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1220 0 1 {name=l75 lab=R2A_n19}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1310 0 0 {name=R2A_21 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1280 0 1 {name=l76 lab=R2A_n20}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1370 0 0 {name=R2A_22 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1340 0 1 {name=l77 lab=R2A_n21}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1430 0 0 {name=R2A_23 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1400 0 1 {name=l78 lab=R2A_n22}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1490 0 0 {name=R2A_24 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1460 0 1 {name=l79 lab=R2A_n23}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1550 0 0 {name=R2A_25 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1520 0 1 {name=l80 lab=R2A_n24}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1610 0 0 {name=R2A_26 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1580 0 1 {name=l81 lab=R2A_n25}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1670 0 0 {name=R2A_27 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1640 0 1 {name=l82 lab=R2A_n26}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1670 2 1 {name=R2A_28 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1700 0 1 {name=l83 lab=R2A_n27}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1610 2 1 {name=R2A_29 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1640 0 1 {name=l84 lab=R2A_n28}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1550 2 1 {name=R2A_30 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1580 0 1 {name=l85 lab=R2A_n29}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1490 2 1 {name=R2A_31 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1520 0 1 {name=l86 lab=R2A_n30}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1430 2 1 {name=R2A_32 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1460 0 1 {name=l87 lab=R2A_n31}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1370 2 1 {name=R2A_33 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1400 0 1 {name=l88 lab=R2A_n32}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1310 2 1 {name=R2A_34 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1340 0 1 {name=l89 lab=R2A_n33}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1250 2 1 {name=R2A_35 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1280 0 1 {name=l90 lab=R2A_n34}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1190 2 1 {name=R2A_36 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1220 0 1 {name=l91 lab=R2A_n35}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1190 0 0 {name=R2A_37 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1160 0 1 {name=l92 lab=R2A_n36}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1250 0 0 {name=R2A_38 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1220 0 1 {name=l93 lab=R2A_n37}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1310 0 0 {name=R2A_39 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1280 0 1 {name=l94 lab=R2A_n38}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1370 0 0 {name=R2A_40 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1340 0 1 {name=l95 lab=R2A_n39}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1430 0 0 {name=R2A_41 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1400 0 1 {name=l96 lab=R2A_n40}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1490 0 0 {name=R2A_42 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1460 0 1 {name=l97 lab=R2A_n41}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1550 0 0 {name=R2A_43 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1520 0 1 {name=l98 lab=R2A_n42}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1610 0 0 {name=R2A_44 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1580 0 1 {name=l99 lab=R2A_n43}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1670 0 0 {name=R2A_45 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1640 0 1 {name=l100 lab=R2A_n44}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1670 2 1 {name=R2A_46 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1700 0 1 {name=l101 lab=R2A_n45}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1610 2 1 {name=R2A_47 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1640 0 1 {name=l102 lab=R2A_n46}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1550 2 1 {name=R2A_48 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1580 0 1 {name=l103 lab=R2A_n47}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1490 2 1 {name=R2A_49 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1520 0 1 {name=l104 lab=R2A_n48}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1430 2 1 {name=R2A_50 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1460 0 1 {name=l105 lab=R2A_n49}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1370 2 1 {name=R2A_51 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1400 0 1 {name=l106 lab=R2A_n50}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1310 2 1 {name=R2A_52 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1340 0 1 {name=l107 lab=R2A_n51}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1250 2 1 {name=R2A_53 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1280 0 1 {name=l108 lab=R2A_n52}
C {lab_pin.sym} 360 1190 0 0 {name=l109 lab=VSSA}
C {lab_pin.sym} 460 1190 0 0 {name=l110 lab=VSSA}
C {lab_pin.sym} 560 1190 0 0 {name=l111 lab=VSSA}
C {lab_pin.sym} 660 1190 0 0 {name=l112 lab=VSSA}
C {lab_pin.sym} 760 1190 0 0 {name=l113 lab=VSSA}
C {lab_pin.sym} 860 1250 0 0 {name=l114 lab=VSSA}
N 380 1700 480 1700 {}
N 480 1160 580 1160 {}
N 580 1700 680 1700 {}
N 680 1160 780 1160 {}
N 780 1700 880 1700 {}
N 880 1220 920 1220 {}
N 920 1220 920 1720 {}
N 920 1720 380 1720 {}
N 360 1190 360 1250 {}
N 360 1250 360 1310 {}
N 360 1310 360 1370 {}
N 360 1370 360 1430 {}
N 360 1430 360 1490 {}
N 360 1490 360 1550 {}
N 360 1550 360 1610 {}
N 360 1610 360 1670 {}
N 460 1190 460 1250 {}
N 460 1250 460 1310 {}
N 460 1310 460 1370 {}
N 460 1370 460 1430 {}
N 460 1430 460 1490 {}
N 460 1490 460 1550 {}
N 460 1550 460 1610 {}
N 460 1610 460 1670 {}
N 560 1190 560 1250 {}
N 560 1250 560 1310 {}
N 560 1310 560 1370 {}
N 560 1370 560 1430 {}
N 560 1430 560 1490 {}
N 560 1490 560 1550 {}
N 560 1550 560 1610 {}
N 560 1610 560 1670 {}
N 660 1190 660 1250 {}
N 660 1250 660 1310 {}
N 660 1310 660 1370 {}
N 660 1370 660 1430 {}
N 660 1430 660 1490 {}
N 660 1490 660 1550 {}
N 660 1550 660 1610 {}
N 660 1610 660 1670 {}
N 760 1190 760 1250 {}
N 760 1250 760 1310 {}
N 760 1310 760 1370 {}
N 760 1370 760 1430 {}
N 760 1430 760 1490 {}
N 760 1490 760 1550 {}
N 760 1550 760 1610 {}
N 760 1610 760 1670 {}
N 860 1250 860 1310 {}
N 860 1310 860 1370 {}
N 860 1370 860 1430 {}
N 860 1430 860 1490 {}
N 860 1490 860 1550 {}
N 860 1550 860 1610 {}
N 860 1610 860 1670 {}
C {lab_pin.sym} 380 1160 0 1 {name=l115 lab=A}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 1190 0 0 {name=R2B_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 1250 0 0 {name=R2B_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 1220 0 1 {name=l116 lab=R2B_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 1310 0 0 {name=R2B_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 1280 0 1 {name=l117 lab=R2B_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 1370 0 0 {name=R2B_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 1340 0 1 {name=l118 lab=R2B_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 1430 0 0 {name=R2B_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 1400 0 1 {name=l119 lab=R2B_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 1490 0 0 {name=R2B_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 1460 0 1 {name=l120 lab=R2B_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 1550 0 0 {name=R2B_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 1520 0 1 {name=l121 lab=R2B_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 1610 0 0 {name=R2B_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 1580 0 1 {name=l122 lab=R2B_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 1670 0 0 {name=R2B_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 1640 0 1 {name=l123 lab=R2B_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 1670 2 1 {name=R2B_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 1700 0 1 {name=l124 lab=R2B_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 1610 2 1 {name=R2B_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 1640 0 1 {name=l125 lab=R2B_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 1550 2 1 {name=R2B_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 1580 0 1 {name=l126 lab=R2B_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 1490 2 1 {name=R2B_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 1520 0 1 {name=l127 lab=R2B_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 1430 2 1 {name=R2B_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 1460 0 1 {name=l128 lab=R2B_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 1370 2 1 {name=R2B_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 1400 0 1 {name=l129 lab=R2B_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 1310 2 1 {name=R2B_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 1340 0 1 {name=l130 lab=R2B_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 1250 2 1 {name=R2B_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 1280 0 1 {name=l131 lab=R2B_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 1190 2 1 {name=R2B_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 1220 0 1 {name=l132 lab=R2B_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1190 0 0 {name=R2B_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 1160 0 1 {name=l133 lab=R2B_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1250 0 0 {name=R2B_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 1220 0 1 {name=l134 lab=R2B_n19}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1310 0 0 {name=R2B_21 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 1280 0 1 {name=l135 lab=R2B_n20}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1370 0 0 {name=R2B_22 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 1340 0 1 {name=l136 lab=R2B_n21}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1430 0 0 {name=R2B_23 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 1400 0 1 {name=l137 lab=R2B_n22}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1490 0 0 {name=R2B_24 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 1460 0 1 {name=l138 lab=R2B_n23}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1550 0 0 {name=R2B_25 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 1520 0 1 {name=l139 lab=R2B_n24}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1610 0 0 {name=R2B_26 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 1580 0 1 {name=l140 lab=R2B_n25}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 1670 0 0 {name=R2B_27 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 1640 0 1 {name=l141 lab=R2B_n26}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1780 1670 2 1 {name=R2B_28 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1780 1700 0 1 {name=l142 lab=R2B_n27}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1780 1610 2 1 {name=R2B_29 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1780 1640 0 1 {name=l143 lab=R2B_n28}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1780 1550 2 1 {name=R2B_30 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1780 1580 0 1 {name=l144 lab=R2B_n29}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1780 1490 2 1 {name=R2B_31 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1780 1520 0 1 {name=l145 lab=R2B_n30}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1780 1430 2 1 {name=R2B_32 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1780 1460 0 1 {name=l146 lab=R2B_n31}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1780 1370 2 1 {name=R2B_33 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1780 1400 0 1 {name=l147 lab=R2B_n32}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1780 1310 2 1 {name=R2B_34 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1780 1340 0 1 {name=l148 lab=R2B_n33}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1780 1250 2 1 {name=R2B_35 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1780 1280 0 1 {name=l149 lab=R2B_n34}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1780 1190 2 1 {name=R2B_36 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1780 1220 0 1 {name=l150 lab=R2B_n35}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 1190 0 0 {name=R2B_37 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1880 1160 0 1 {name=l151 lab=R2B_n36}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 1250 0 0 {name=R2B_38 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1880 1220 0 1 {name=l152 lab=R2B_n37}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 1310 0 0 {name=R2B_39 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1880 1280 0 1 {name=l153 lab=R2B_n38}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 1370 0 0 {name=R2B_40 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1880 1340 0 1 {name=l154 lab=R2B_n39}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 1430 0 0 {name=R2B_41 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1880 1400 0 1 {name=l155 lab=R2B_n40}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 1490 0 0 {name=R2B_42 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1880 1460 0 1 {name=l156 lab=R2B_n41}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 1550 0 0 {name=R2B_43 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1880 1520 0 1 {name=l157 lab=R2B_n42}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 1610 0 0 {name=R2B_44 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1880 1580 0 1 {name=l158 lab=R2B_n43}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1880 1670 0 0 {name=R2B_45 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1880 1640 0 1 {name=l159 lab=R2B_n44}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1980 1670 2 1 {name=R2B_46 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1980 1700 0 1 {name=l160 lab=R2B_n45}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1980 1610 2 1 {name=R2B_47 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1980 1640 0 1 {name=l161 lab=R2B_n46}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1980 1550 2 1 {name=R2B_48 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1980 1580 0 1 {name=l162 lab=R2B_n47}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1980 1490 2 1 {name=R2B_49 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1980 1520 0 1 {name=l163 lab=R2B_n48}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1980 1430 2 1 {name=R2B_50 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1980 1460 0 1 {name=l164 lab=R2B_n49}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1980 1370 2 1 {name=R2B_51 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1980 1400 0 1 {name=l165 lab=R2B_n50}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1980 1310 2 1 {name=R2B_52 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1980 1340 0 1 {name=l166 lab=R2B_n51}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1980 1250 2 1 {name=R2B_53 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1980 1280 0 1 {name=l167 lab=R2B_n52}
C {lab_pin.sym} 1460 1190 0 0 {name=l168 lab=VSSA}
C {lab_pin.sym} 1560 1190 0 0 {name=l169 lab=VSSA}
C {lab_pin.sym} 1660 1190 0 0 {name=l170 lab=VSSA}
C {lab_pin.sym} 1760 1190 0 0 {name=l171 lab=VSSA}
C {lab_pin.sym} 1860 1190 0 0 {name=l172 lab=VSSA}
C {lab_pin.sym} 1960 1250 0 0 {name=l173 lab=VSSA}
N 1480 1700 1580 1700 {}
N 1580 1160 1680 1160 {}
N 1680 1700 1780 1700 {}
N 1780 1160 1880 1160 {}
N 1880 1700 1980 1700 {}
N 1980 1220 2020 1220 {}
N 2020 1220 2020 1720 {}
N 2020 1720 1480 1720 {}
N 1460 1190 1460 1250 {}
N 1460 1250 1460 1310 {}
N 1460 1310 1460 1370 {}
N 1460 1370 1460 1430 {}
N 1460 1430 1460 1490 {}
N 1460 1490 1460 1550 {}
N 1460 1550 1460 1610 {}
N 1460 1610 1460 1670 {}
N 1560 1190 1560 1250 {}
N 1560 1250 1560 1310 {}
N 1560 1310 1560 1370 {}
N 1560 1370 1560 1430 {}
N 1560 1430 1560 1490 {}
N 1560 1490 1560 1550 {}
N 1560 1550 1560 1610 {}
N 1560 1610 1560 1670 {}
N 1660 1190 1660 1250 {}
N 1660 1250 1660 1310 {}
N 1660 1310 1660 1370 {}
N 1660 1370 1660 1430 {}
N 1660 1430 1660 1490 {}
N 1660 1490 1660 1550 {}
N 1660 1550 1660 1610 {}
N 1660 1610 1660 1670 {}
N 1760 1190 1760 1250 {}
N 1760 1250 1760 1310 {}
N 1760 1310 1760 1370 {}
N 1760 1370 1760 1430 {}
N 1760 1430 1760 1490 {}
N 1760 1490 1760 1550 {}
N 1760 1550 1760 1610 {}
N 1760 1610 1760 1670 {}
N 1860 1190 1860 1250 {}
N 1860 1250 1860 1310 {}
N 1860 1310 1860 1370 {}
N 1860 1370 1860 1430 {}
N 1860 1430 1860 1490 {}
N 1860 1490 1860 1550 {}
N 1860 1550 1860 1610 {}
N 1860 1610 1860 1670 {}
N 1960 1250 1960 1310 {}
N 1960 1310 1960 1370 {}
N 1960 1370 1960 1430 {}
N 1960 1430 1960 1490 {}
N 1960 1490 1960 1550 {}
N 1960 1550 1960 1610 {}
N 1960 1610 1960 1670 {}
C {lab_pin.sym} 1480 1160 0 1 {name=l174 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 2600 430 0 1 {name=MA1 W=0.78 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 430 0 1 {name=l175 lab=A1}
C {lab_pin.sym} 2580 460 0 0 {name=l176 lab=T}
C {lab_pin.sym} 2580 430 0 0 {name=l177 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2340 430 0 0 {name=MA2 W=0.78 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 430 0 0 {name=l178 lab=B1}
C {lab_pin.sym} 2360 460 0 1 {name=l179 lab=T}
C {lab_pin.sym} 2360 430 0 1 {name=l180 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2380 30 0 1 {name=MA3 W=0.97 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 60 0 0 {name=l181 lab=AD}
C {lab_pin.sym} 2400 30 0 1 {name=l182 lab=AD}
C {sky130_fd_pr/pfet_01v8.sym} 2560 30 0 0 {name=MA4 W=0.97 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 60 0 1 {name=l183 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1440 0 0 {name=MA5 W=0.69 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1440 0 0 {name=l184 lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 3040 30 0 1 {name=MPCB W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 60 0 0 {name=l185 lab=NB}
C {lab_pin.sym} 3060 30 0 1 {name=l186 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1440 0 0 {name=MNB W=0.69 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1440 0 0 {name=l187 lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 4100 30 0 0 {name=MPS W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 60 0 1 {name=l188 lab=X}
C {lab_pin.sym} 4080 30 0 0 {name=l189 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4100 1440 0 0 {name=MNS2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 1440 0 0 {name=l190 lab=A1}
C {sky130_fd_pr/nfet_01v8.sym} 2780 1440 0 0 {name=MNS1 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 1410 0 1 {name=l191 lab=PG}
C {lab_pin.sym} 2760 1440 0 0 {name=l192 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 3220 30 0 0 {name=MPC1 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 60 0 1 {name=l193 lab=IO1}
C {sky130_fd_pr/pfet_01v8.sym} 3480 30 0 1 {name=MPC2 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3460 60 0 0 {name=l194 lab=IO2}
C {lab_pin.sym} 3500 30 0 1 {name=l195 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 3660 30 0 0 {name=MPC3 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 60 0 1 {name=l196 lab=IO3}
C {sky130_fd_pr/pfet_01v8.sym} 3880 30 0 0 {name=MPC4 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 60 0 1 {name=l197 lab=IO4}
C {lab_pin.sym} 3860 30 0 0 {name=l198 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 4320 30 0 0 {name=DUM_MP1_MP2 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 60 0 1 {name=l199 lab=VDDA}
C {lab_pin.sym} 4300 30 0 0 {name=l200 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 4540 1440 0 0 {name=DUM_MA1_MA2 W=0.78 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4560 1410 0 1 {name=l201 lab=VSSA}
C {lab_pin.sym} 4520 1440 0 0 {name=l202 lab=VSSA}
