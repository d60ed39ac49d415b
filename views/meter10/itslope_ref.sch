v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 1540 0 1 {name=p2 lab=VSSA}
C {iopin.sym} 40 0 0 1 {name=p3 lab=PG}
C {opin.sym} 5280 0 0 0 {name=p4 lab=IO1}
C {opin.sym} 5280 40 0 0 {name=p5 lab=IO2}
C {opin.sym} 5280 80 0 0 {name=p6 lab=IO3}
C {opin.sym} 5280 120 0 0 {name=p7 lab=IO4}
N 160 60 160 120 {}
N 160 560 160 1200 {}
N 1480 60 1480 120 {}
N 1480 560 1480 620 {}
N 1480 920 1480 1200 {}
N 3020 60 3020 310 {}
N 3020 370 3020 1200 {}
N 2800 60 2800 310 {}
N 3460 60 3460 1200 {}
N 4560 60 4560 1200 {}
N 2840 30 2980 30 {}
N 3500 30 3640 30 {}
N 3940 30 4080 30 {}
N 160 1260 160 1540 {}
N 1480 1260 1480 1540 {}
N 380 1480 380 1540 {}
N 1700 1480 1700 1540 {}
N 3020 1260 3020 1540 {}
N 3460 1260 3460 1540 {}
N 4560 1260 4560 1540 {}
N 3240 1260 3240 1540 {}
N 5000 1260 5000 1540 {}
N 40 1540 160 1540 {}
N 160 1540 380 1540 {}
N 380 1540 1480 1540 {}
N 1480 1540 1700 1540 {}
N 1700 1540 3020 1540 {}
N 3020 1540 3240 1540 {}
N 3240 1540 3460 1540 {}
N 3460 1540 4560 1540 {}
N 4560 1540 5000 1540 {}
N 160 0 160 -60 {}
N 1480 0 1480 -60 {}
N 2800 0 2800 -60 {}
N 3020 0 3020 -60 {}
N 3460 0 3460 -60 {}
N 4560 0 4560 -60 {}
N 3680 0 3680 -60 {}
N 3900 0 3900 -60 {}
N 4120 0 4120 -60 {}
N 4340 0 4340 -60 {}
N 4780 0 4780 -60 {}
N 40 -60 160 -60 {}
N 160 -60 1480 -60 {}
N 1480 -60 2800 -60 {}
N 2800 -60 3020 -60 {}
N 3020 -60 3460 -60 {}
N 3460 -60 3680 -60 {}
N 3680 -60 3900 -60 {}
N 3900 -60 4120 -60 {}
N 4120 -60 4340 -60 {}
N 4340 -60 4560 -60 {}
N 4560 -60 4780 -60 {}
N 160 30 160 0 {}
N 1480 30 1480 0 {}
N 2800 30 2800 0 {}
N 3020 30 3020 0 {}
N 3020 1230 3020 1260 {}
N 3460 30 3460 0 {}
N 3460 1230 3460 1260 {}
N 4560 30 4560 0 {}
N 4560 1230 4560 1260 {}
N 3240 1230 3240 1260 {}
N 3680 30 3680 0 {}
N 3900 30 3900 0 {}
N 4120 30 4120 0 {}
N 4340 30 4340 0 {}
N 4780 30 4780 0 {}
N 5000 1230 5000 1200 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 30 0 0 {name=MP1 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 60 0 1 {name=l1 lab=A1}
C {lab_pin.sym} 120 30 0 0 {name=l2 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 1460 30 0 0 {name=MP2 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 60 0 1 {name=l3 lab=B1}
C {lab_pin.sym} 1440 30 0 0 {name=l4 lab=PG}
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 510 2 1 {name=RSA_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 540 0 1 {name=l11 lab=RSA_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 450 2 1 {name=RSA_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 480 0 1 {name=l12 lab=RSA_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 390 2 1 {name=RSA_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 420 0 1 {name=l13 lab=RSA_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 330 2 1 {name=RSA_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 360 0 1 {name=l14 lab=RSA_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 270 2 1 {name=RSA_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 300 0 1 {name=l15 lab=RSA_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 210 2 1 {name=RSA_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 240 0 1 {name=l16 lab=RSA_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 150 2 1 {name=RSA_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 180 0 1 {name=l17 lab=RSA_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 150 0 0 {name=RSA_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 120 0 1 {name=l18 lab=RSA_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 210 0 0 {name=RSA_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 180 0 1 {name=l19 lab=RSA_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 270 0 0 {name=RSA_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 240 0 1 {name=l20 lab=RSA_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 330 0 0 {name=RSA_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 300 0 1 {name=l21 lab=RSA_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 390 0 0 {name=RSA_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 360 0 1 {name=l22 lab=RSA_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 450 0 0 {name=RSA_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 420 0 1 {name=l23 lab=RSA_n19}
C {lab_pin.sym} 140 150 0 0 {name=l24 lab=VSSA}
C {lab_pin.sym} 240 150 0 0 {name=l25 lab=VSSA}
C {lab_pin.sym} 340 150 0 0 {name=l26 lab=VSSA}
N 160 540 260 540 {}
N 260 120 360 120 {}
N 360 480 360 560 {}
N 360 560 160 560 {}
N 140 150 140 210 {}
N 140 210 140 270 {}
N 140 270 140 330 {}
N 140 330 140 390 {}
N 140 390 140 450 {}
N 140 450 140 510 {}
N 240 150 240 210 {}
N 240 210 240 270 {}
N 240 270 240 330 {}
N 240 330 240 390 {}
N 240 390 240 450 {}
N 240 450 240 510 {}
N 340 150 340 210 {}
N 340 210 340 270 {}
N 340 270 340 330 {}
N 340 330 340 390 {}
N 340 390 340 450 {}
C {lab_pin.sym} 160 560 0 1 {name=l27 lab=A}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 150 0 0 {name=RSB_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 210 0 0 {name=RSB_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 180 0 1 {name=l28 lab=RSB_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 270 0 0 {name=RSB_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 240 0 1 {name=l29 lab=RSB_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 330 0 0 {name=RSB_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 300 0 1 {name=l30 lab=RSB_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 390 0 0 {name=RSB_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 360 0 1 {name=l31 lab=RSB_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 450 0 0 {name=RSB_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 420 0 1 {name=l32 lab=RSB_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 510 0 0 {name=RSB_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 480 0 1 {name=l33 lab=RSB_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 510 2 1 {name=RSB_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 540 0 1 {name=l34 lab=RSB_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 450 2 1 {name=RSB_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 480 0 1 {name=l35 lab=RSB_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 390 2 1 {name=RSB_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 420 0 1 {name=l36 lab=RSB_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 330 2 1 {name=RSB_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 360 0 1 {name=l37 lab=RSB_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 270 2 1 {name=RSB_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 1 {name=l38 lab=RSB_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 210 2 1 {name=RSB_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 240 0 1 {name=l39 lab=RSB_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 150 2 1 {name=RSB_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 180 0 1 {name=l40 lab=RSB_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 150 0 0 {name=RSB_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 120 0 1 {name=l41 lab=RSB_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 210 0 0 {name=RSB_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 180 0 1 {name=l42 lab=RSB_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 270 0 0 {name=RSB_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 240 0 1 {name=l43 lab=RSB_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 330 0 0 {name=RSB_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 300 0 1 {name=l44 lab=RSB_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 390 0 0 {name=RSB_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 360 0 1 {name=l45 lab=RSB_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 450 0 0 {name=RSB_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 420 0 1 {name=l46 lab=RSB_n19}
C {lab_pin.sym} 1460 150 0 0 {name=l47 lab=VSSA}
C {lab_pin.sym} 1560 150 0 0 {name=l48 lab=VSSA}
C {lab_pin.sym} 1660 150 0 0 {name=l49 lab=VSSA}
N 1480 540 1580 540 {}
N 1580 120 1680 120 {}
N 1680 480 1680 560 {}
N 1680 560 1480 560 {}
N 1460 150 1460 210 {}
N 1460 210 1460 270 {}
N 1460 270 1460 330 {}
N 1460 330 1460 390 {}
N 1460 390 1460 450 {}
N 1460 450 1460 510 {}
N 1560 150 1560 210 {}
N 1560 210 1560 270 {}
N 1560 270 1560 330 {}
N 1560 330 1560 390 {}
N 1560 390 1560 450 {}
N 1560 450 1560 510 {}
N 1660 150 1660 210 {}
N 1660 210 1660 270 {}
N 1660 270 1660 330 {}
N 1660 330 1660 390 {}
N 1660 390 1660 450 {}
C {lab_pin.sym} 1480 560 0 1 {name=l50 lab=B}
C {sky130_fd_pr/pnp_05v5.sym} 140 1230 0 0 {name=Q1 m=1 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 120 1230 0 0 {name=l51 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 650 0 0 {name=R1_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 710 0 0 {name=R1_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 680 0 1 {name=l52 lab=R1_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 770 0 0 {name=R1_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 740 0 1 {name=l53 lab=R1_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 830 0 0 {name=R1_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 800 0 1 {name=l54 lab=R1_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 890 0 0 {name=R1_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 860 0 1 {name=l55 lab=R1_n4}
C {lab_pin.sym} 1460 650 0 0 {name=l56 lab=VSSA}
N 1460 650 1460 710 {}
N 1460 710 1460 770 {}
N 1460 770 1460 830 {}
N 1460 830 1460 890 {}
C {lab_pin.sym} 1480 920 0 1 {name=l57 lab=E2}
C {sky130_fd_pr/pnp_05v5.sym} 1460 1230 0 0 {name=Q2 m=8 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 1440 1230 0 0 {name=l58 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1010 0 0 {name=R2A_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1070 0 0 {name=R2A_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1040 0 1 {name=l59 lab=R2A_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1130 0 0 {name=R2A_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1100 0 1 {name=l60 lab=R2A_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1190 0 0 {name=R2A_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1160 0 1 {name=l61 lab=R2A_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1250 0 0 {name=R2A_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1220 0 1 {name=l62 lab=R2A_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1310 0 0 {name=R2A_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1280 0 1 {name=l63 lab=R2A_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1370 0 0 {name=R2A_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1340 0 1 {name=l64 lab=R2A_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1430 0 0 {name=R2A_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1400 0 1 {name=l65 lab=R2A_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1430 2 1 {name=R2A_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1460 0 1 {name=l66 lab=R2A_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1370 2 1 {name=R2A_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1400 0 1 {name=l67 lab=R2A_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1310 2 1 {name=R2A_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1340 0 1 {name=l68 lab=R2A_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1250 2 1 {name=R2A_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1280 0 1 {name=l69 lab=R2A_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1190 2 1 {name=R2A_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1220 0 1 {name=l70 lab=R2A_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1130 2 1 {name=R2A_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1160 0 1 {name=l71 lab=R2A_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1070 2 1 {name=R2A_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1100 0 1 {name=l72 lab=R2A_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1010 2 1 {name=R2A_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1040 0 1 {name=l73 lab=R2A_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1010 0 0 {name=R2A_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 980 0 1 {name=l74 lab=R2A_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1070 0 0 {name=R2A_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1040 0 1 {name=l75 lab=R2A_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1130 0 0 {name=R2A_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1100 0 1 {name=l76 lab=R2A_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1190 0 0 {name=R2A_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1160 0 1 {name=l77 lab=R2A_n19}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1250 0 0 {name=R2A_21 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1220 0 1 {name=l78 lab=R2A_n20}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1310 0 0 {name=R2A_22 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1280 0 1 {name=l79 lab=R2A_n21}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1370 0 0 {name=R2A_23 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1340 0 1 {name=l80 lab=R2A_n22}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1430 0 0 {name=R2A_24 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 580 1400 0 1 {name=l81 lab=R2A_n23}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1430 2 1 {name=R2A_25 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1460 0 1 {name=l82 lab=R2A_n24}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1370 2 1 {name=R2A_26 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1400 0 1 {name=l83 lab=R2A_n25}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1310 2 1 {name=R2A_27 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1340 0 1 {name=l84 lab=R2A_n26}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1250 2 1 {name=R2A_28 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1280 0 1 {name=l85 lab=R2A_n27}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1190 2 1 {name=R2A_29 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1220 0 1 {name=l86 lab=R2A_n28}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1130 2 1 {name=R2A_30 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1160 0 1 {name=l87 lab=R2A_n29}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1070 2 1 {name=R2A_31 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1100 0 1 {name=l88 lab=R2A_n30}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 680 1010 2 1 {name=R2A_32 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 680 1040 0 1 {name=l89 lab=R2A_n31}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1010 0 0 {name=R2A_33 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 980 0 1 {name=l90 lab=R2A_n32}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1070 0 0 {name=R2A_34 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1040 0 1 {name=l91 lab=R2A_n33}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1130 0 0 {name=R2A_35 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1100 0 1 {name=l92 lab=R2A_n34}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1190 0 0 {name=R2A_36 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1160 0 1 {name=l93 lab=R2A_n35}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1250 0 0 {name=R2A_37 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1220 0 1 {name=l94 lab=R2A_n36}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1310 0 0 {name=R2A_38 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1280 0 1 {name=l95 lab=R2A_n37}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1370 0 0 {name=R2A_39 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1340 0 1 {name=l96 lab=R2A_n38}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 1430 0 0 {name=R2A_40 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 780 1400 0 1 {name=l97 lab=R2A_n39}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1430 2 1 {name=R2A_41 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1460 0 1 {name=l98 lab=R2A_n40}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1370 2 1 {name=R2A_42 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1400 0 1 {name=l99 lab=R2A_n41}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1310 2 1 {name=R2A_43 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1340 0 1 {name=l100 lab=R2A_n42}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1250 2 1 {name=R2A_44 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1280 0 1 {name=l101 lab=R2A_n43}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1190 2 1 {name=R2A_45 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1220 0 1 {name=l102 lab=R2A_n44}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1130 2 1 {name=R2A_46 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1160 0 1 {name=l103 lab=R2A_n45}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1070 2 1 {name=R2A_47 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1100 0 1 {name=l104 lab=R2A_n46}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 880 1010 2 1 {name=R2A_48 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 880 1040 0 1 {name=l105 lab=R2A_n47}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1010 0 0 {name=R2A_49 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 980 0 1 {name=l106 lab=R2A_n48}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1070 0 0 {name=R2A_50 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 1040 0 1 {name=l107 lab=R2A_n49}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1130 0 0 {name=R2A_51 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 1100 0 1 {name=l108 lab=R2A_n50}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1190 0 0 {name=R2A_52 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 1160 0 1 {name=l109 lab=R2A_n51}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 980 1250 0 0 {name=R2A_53 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 980 1220 0 1 {name=l110 lab=R2A_n52}
C {lab_pin.sym} 360 1010 0 0 {name=l111 lab=VSSA}
C {lab_pin.sym} 460 1010 0 0 {name=l112 lab=VSSA}
C {lab_pin.sym} 560 1010 0 0 {name=l113 lab=VSSA}
C {lab_pin.sym} 660 1010 0 0 {name=l114 lab=VSSA}
C {lab_pin.sym} 760 1010 0 0 {name=l115 lab=VSSA}
C {lab_pin.sym} 860 1010 0 0 {name=l116 lab=VSSA}
C {lab_pin.sym} 960 1010 0 0 {name=l117 lab=VSSA}
N 380 1460 480 1460 {}
N 480 980 580 980 {}
N 580 1460 680 1460 {}
N 680 980 780 980 {}
N 780 1460 880 1460 {}
N 880 980 980 980 {}
N 980 1280 980 1480 {}
N 980 1480 380 1480 {}
N 360 1010 360 1070 {}
N 360 1070 360 1130 {}
N 360 1130 360 1190 {}
N 360 1190 360 1250 {}
N 360 1250 360 1310 {}
N 360 1310 360 1370 {}
N 360 1370 360 1430 {}
N 460 1010 460 1070 {}
N 460 1070 460 1130 {}
N 460 1130 460 1190 {}
N 460 1190 460 1250 {}
N 460 1250 460 1310 {}
N 460 1310 460 1370 {}
N 460 1370 460 1430 {}
N 560 1010 560 1070 {}
N 560 1070 560 1130 {}
N 560 1130 560 1190 {}
N 560 1190 560 1250 {}
N 560 1250 560 1310 {}
N 560 1310 560 1370 {}
N 560 1370 560 1430 {}
N 660 1010 660 1070 {}
N 660 1070 660 1130 {}
N 660 1130 660 1190 {}
N 660 1190 660 1250 {}
N 660 1250 660 1310 {}
N 660 1310 660 1370 {}
N 660 1370 660 1430 {}
N 760 1010 760 1070 {}
N 760 1070 760 1130 {}
N 760 1130 760 1190 {}
N 760 1190 760 1250 {}
N 760 1250 760 1310 {}
N 760 1310 760 1370 {}
N 760 1370 760 1430 {}
N 860 1010 860 1070 {}
N 860 1070 860 1130 {}
N 860 1130 860 1190 {}
N 860 1190 860 1250 {}
N 860 1250 860 1310 {}
N 860 1310 860 1370 {}
N 860 1370 860 1430 {}
N 960 1010 960 1070 {}
N 960 1070 960 1130 {}
N 960 1130 960 1190 {}
N 960 1190 960 1250 {}
C {lab_pin.sym} 380 980 0 1 {name=l118 lab=A}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1010 0 0 {name=R2B_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1070 0 0 {name=R2B_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 1040 0 1 {name=l119 lab=R2B_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1130 0 0 {name=R2B_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 1100 0 1 {name=l120 lab=R2B_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1190 0 0 {name=R2B_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 1160 0 1 {name=l121 lab=R2B_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1250 0 0 {name=R2B_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 1220 0 1 {name=l122 lab=R2B_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1310 0 0 {name=R2B_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 1280 0 1 {name=l123 lab=R2B_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1370 0 0 {name=R2B_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 1340 0 1 {name=l124 lab=R2B_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1430 0 0 {name=R2B_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 1400 0 1 {name=l125 lab=R2B_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1430 2 1 {name=R2B_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1460 0 1 {name=l126 lab=R2B_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1370 2 1 {name=R2B_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1400 0 1 {name=l127 lab=R2B_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1310 2 1 {name=R2B_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1340 0 1 {name=l128 lab=R2B_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1250 2 1 {name=R2B_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1280 0 1 {name=l129 lab=R2B_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1190 2 1 {name=R2B_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1220 0 1 {name=l130 lab=R2B_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1130 2 1 {name=R2B_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1160 0 1 {name=l131 lab=R2B_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1070 2 1 {name=R2B_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1100 0 1 {name=l132 lab=R2B_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1010 2 1 {name=R2B_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1040 0 1 {name=l133 lab=R2B_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1010 0 0 {name=R2B_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 980 0 1 {name=l134 lab=R2B_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1070 0 0 {name=R2B_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 1040 0 1 {name=l135 lab=R2B_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1130 0 0 {name=R2B_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 1100 0 1 {name=l136 lab=R2B_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1190 0 0 {name=R2B_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 1160 0 1 {name=l137 lab=R2B_n19}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1250 0 0 {name=R2B_21 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 1220 0 1 {name=l138 lab=R2B_n20}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1310 0 0 {name=R2B_22 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 1280 0 1 {name=l139 lab=R2B_n21}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1370 0 0 {name=R2B_23 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 1340 0 1 {name=l140 lab=R2B_n22}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 1430 0 0 {name=R2B_24 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 1400 0 1 {name=l141 lab=R2B_n23}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1430 2 1 {name=R2B_25 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 1460 0 1 {name=l142 lab=R2B_n24}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1370 2 1 {name=R2B_26 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 1400 0 1 {name=l143 lab=R2B_n25}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1310 2 1 {name=R2B_27 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 1340 0 1 {name=l144 lab=R2B_n26}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1250 2 1 {name=R2B_28 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 1280 0 1 {name=l145 lab=R2B_n27}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1190 2 1 {name=R2B_29 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 1220 0 1 {name=l146 lab=R2B_n28}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1130 2 1 {name=R2B_30 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 1160 0 1 {name=l147 lab=R2B_n29}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1070 2 1 {name=R2B_31 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 1100 0 1 {name=l148 lab=R2B_n30}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 1010 2 1 {name=R2B_32 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 1040 0 1 {name=l149 lab=R2B_n31}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1010 0 0 {name=R2B_33 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2100 980 0 1 {name=l150 lab=R2B_n32}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1070 0 0 {name=R2B_34 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2100 1040 0 1 {name=l151 lab=R2B_n33}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1130 0 0 {name=R2B_35 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2100 1100 0 1 {name=l152 lab=R2B_n34}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1190 0 0 {name=R2B_36 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2100 1160 0 1 {name=l153 lab=R2B_n35}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1250 0 0 {name=R2B_37 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2100 1220 0 1 {name=l154 lab=R2B_n36}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1310 0 0 {name=R2B_38 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2100 1280 0 1 {name=l155 lab=R2B_n37}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1370 0 0 {name=R2B_39 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2100 1340 0 1 {name=l156 lab=R2B_n38}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 1430 0 0 {name=R2B_40 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2100 1400 0 1 {name=l157 lab=R2B_n39}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1430 2 1 {name=R2B_41 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 1460 0 1 {name=l158 lab=R2B_n40}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1370 2 1 {name=R2B_42 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 1400 0 1 {name=l159 lab=R2B_n41}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1310 2 1 {name=R2B_43 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 1340 0 1 {name=l160 lab=R2B_n42}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1250 2 1 {name=R2B_44 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 1280 0 1 {name=l161 lab=R2B_n43}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1190 2 1 {name=R2B_45 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 1220 0 1 {name=l162 lab=R2B_n44}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1130 2 1 {name=R2B_46 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 1160 0 1 {name=l163 lab=R2B_n45}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1070 2 1 {name=R2B_47 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 1100 0 1 {name=l164 lab=R2B_n46}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 1010 2 1 {name=R2B_48 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2200 1040 0 1 {name=l165 lab=R2B_n47}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 1010 0 0 {name=R2B_49 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2300 980 0 1 {name=l166 lab=R2B_n48}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 1070 0 0 {name=R2B_50 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2300 1040 0 1 {name=l167 lab=R2B_n49}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 1130 0 0 {name=R2B_51 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2300 1100 0 1 {name=l168 lab=R2B_n50}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 1190 0 0 {name=R2B_52 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2300 1160 0 1 {name=l169 lab=R2B_n51}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 1250 0 0 {name=R2B_53 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2300 1220 0 1 {name=l170 lab=R2B_n52}
C {lab_pin.sym} 1680 1010 0 0 {name=l171 lab=VSSA}
C {lab_pin.sym} 1780 1010 0 0 {name=l172 lab=VSSA}
C {lab_pin.sym} 1880 1010 0 0 {name=l173 lab=VSSA}
C {lab_pin.sym} 1980 1010 0 0 {name=l174 lab=VSSA}
C {lab_pin.sym} 2080 1010 0 0 {name=l175 lab=VSSA}
C {lab_pin.sym} 2180 1010 0 0 {name=l176 lab=VSSA}
C {lab_pin.sym} 2280 1010 0 0 {name=l177 lab=VSSA}
N 1700 1460 1800 1460 {}
N 1800 980 1900 980 {}
N 1900 1460 2000 1460 {}
N 2000 980 2100 980 {}
N 2100 1460 2200 1460 {}
N 2200 980 2300 980 {}
N 2300 1280 2300 1480 {}
N 2300 1480 1700 1480 {}
N 1680 1010 1680 1070 {}
N 1680 1070 1680 1130 {}
N 1680 1130 1680 1190 {}
N 1680 1190 1680 1250 {}
N 1680 1250 1680 1310 {}
N 1680 1310 1680 1370 {}
N 1680 1370 1680 1430 {}
N 1780 1010 1780 1070 {}
N 1780 1070 1780 1130 {}
N 1780 1130 1780 1190 {}
N 1780 1190 1780 1250 {}
N 1780 1250 1780 1310 {}
N 1780 1310 1780 1370 {}
N 1780 1370 1780 1430 {}
N 1880 1010 1880 1070 {}
N 1880 1070 1880 1130 {}
N 1880 1130 1880 1190 {}
N 1880 1190 1880 1250 {}
N 1880 1250 1880 1310 {}
N 1880 1310 1880 1370 {}
N 1880 1370 1880 1430 {}
N 1980 1010 1980 1070 {}
N 1980 1070 1980 1130 {}
N 1980 1130 1980 1190 {}
N 1980 1190 1980 1250 {}
N 1980 1250 1980 1310 {}
N 1980 1310 1980 1370 {}
N 1980 1370 1980 1430 {}
N 2080 1010 2080 1070 {}
N 2080 1070 2080 1130 {}
N 2080 1130 2080 1190 {}
N 2080 1190 2080 1250 {}
N 2080 1250 2080 1310 {}
N 2080 1310 2080 1370 {}
N 2080 1370 2080 1430 {}
N 2180 1010 2180 1070 {}
N 2180 1070 2180 1130 {}
N 2180 1130 2180 1190 {}
N 2180 1190 2180 1250 {}
N 2180 1250 2180 1310 {}
N 2180 1310 2180 1370 {}
N 2180 1370 2180 1430 {}
N 2280 1010 2280 1070 {}
N 2280 1070 2280 1130 {}
N 2280 1130 2280 1190 {}
N 2280 1190 2280 1250 {}
C {lab_pin.sym} 1700 980 0 1 {name=l178 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 3040 340 0 1 {name=MA1 W=0.78 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 340 0 1 {name=l179 lab=A1}
C {lab_pin.sym} 3020 370 0 0 {name=l180 lab=T}
C {lab_pin.sym} 3020 340 0 0 {name=l181 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2780 340 0 0 {name=MA2 W=0.78 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 340 0 0 {name=l182 lab=B1}
C {lab_pin.sym} 2800 370 0 1 {name=l183 lab=T}
C {lab_pin.sym} 2800 340 0 1 {name=l184 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2820 30 0 1 {name=MA3 W=0.97 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 60 0 0 {name=l185 lab=AD}
C {lab_pin.sym} 2840 30 0 1 {name=l186 lab=AD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 30 0 0 {name=MA4 W=0.97 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 60 0 1 {name=l187 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1230 0 0 {name=MA5 W=0.69 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1230 0 0 {name=l188 lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 3480 30 0 1 {name=MPCB W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3460 60 0 0 {name=l189 lab=NB}
C {lab_pin.sym} 3500 30 0 1 {name=l190 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 3440 1230 0 0 {name=MNB W=0.69 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1230 0 0 {name=l191 lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 4540 30 0 0 {name=MPS W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4560 60 0 1 {name=l192 lab=X}
C {lab_pin.sym} 4520 30 0 0 {name=l193 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4540 1230 0 0 {name=MNS2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 1230 0 0 {name=l194 lab=A1}
C {sky130_fd_pr/nfet_01v8.sym} 3220 1230 0 0 {name=MNS1 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 1200 0 1 {name=l195 lab=PG}
C {lab_pin.sym} 3200 1230 0 0 {name=l196 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 3660 30 0 0 {name=MPC1 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 60 0 1 {name=l197 lab=IO1}
C {sky130_fd_pr/pfet_01v8.sym} 3920 30 0 1 {name=MPC2 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 60 0 0 {name=l198 lab=IO2}
C {lab_pin.sym} 3940 30 0 1 {name=l199 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 4100 30 0 0 {name=MPC3 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 60 0 1 {name=l200 lab=IO3}
C {sky130_fd_pr/pfet_01v8.sym} 4320 30 0 0 {name=MPC4 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 60 0 1 {name=l201 lab=IO4}
C {lab_pin.sym} 4300 30 0 0 {name=l202 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 4760 30 0 0 {name=DUM_MP1_MP2 W=3.9 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 60 0 1 {name=l203 lab=VDDA}
C {lab_pin.sym} 4740 30 0 0 {name=l204 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 4980 1230 0 0 {name=DUM_MA1_MA2 W=0.78 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5000 1200 0 1 {name=l205 lab=VSSA}
C {lab_pin.sym} 4960 1230 0 0 {name=l206 lab=VSSA}
