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
C {iopin.sym} -60 0 0 1 {name=p3 lab=PG}
C {opin.sym} 4620 0 0 0 {name=p4 lab=IO1}
C {opin.sym} 4620 40 0 0 {name=p5 lab=IO2}
C {opin.sym} 4620 80 0 0 {name=p6 lab=IO3}
N 160 60 160 180 {}
N 160 240 160 580 {}
N 160 640 160 1170 {}
N 820 60 820 120 {}
N 820 300 820 360 {}
N 820 860 820 1170 {}
N 3240 60 3240 180 {}
N 3240 240 3240 1170 {}
N 3460 60 3460 180 {}
N 1480 60 1480 180 {}
N 1480 240 1480 1080 {}
N 2140 60 2140 120 {}
N 2140 300 2140 1170 {}
N 3900 60 3900 1170 {}
N 3280 30 3420 30 {}
N 2620 30 2760 30 {}
N 160 1230 160 1540 {}
N 820 1230 820 1540 {}
N 380 1480 380 1540 {}
N 1040 1480 1040 1540 {}
N 3240 1230 3240 1540 {}
N 3460 1230 3460 1540 {}
N 1480 1320 1480 1540 {}
N 2140 1230 2140 1540 {}
N 3900 1230 3900 1540 {}
N 1920 1230 1920 1540 {}
N 4340 1230 4340 1540 {}
N 40 1540 160 1540 {}
N 160 1540 380 1540 {}
N 380 1540 820 1540 {}
N 820 1540 1040 1540 {}
N 1040 1540 1480 1540 {}
N 1480 1540 1920 1540 {}
N 1920 1540 2140 1540 {}
N 2140 1540 3240 1540 {}
N 3240 1540 3460 1540 {}
N 3460 1540 3900 1540 {}
N 3900 1540 4340 1540 {}
N 160 0 160 -60 {}
N 820 0 820 -60 {}
N 3240 0 3240 -60 {}
N 3460 0 3460 -60 {}
N 1480 0 1480 -60 {}
N 2140 0 2140 -60 {}
N 3900 0 3900 -60 {}
N 3680 0 3680 -60 {}
N 2580 0 2580 -60 {}
N 3020 0 3020 -60 {}
N 2800 0 2800 -60 {}
N 4120 0 4120 -60 {}
N 40 -60 160 -60 {}
N 160 -60 820 -60 {}
N 820 -60 1480 -60 {}
N 1480 -60 2140 -60 {}
N 2140 -60 2580 -60 {}
N 2580 -60 2800 -60 {}
N 2800 -60 3020 -60 {}
N 3020 -60 3240 -60 {}
N 3240 -60 3460 -60 {}
N 3460 -60 3680 -60 {}
N 3680 -60 3900 -60 {}
N 3900 -60 4120 -60 {}
N 160 30 160 0 {}
N 820 30 820 0 {}
N 3240 30 3240 0 {}
N 3460 30 3460 0 {}
N 3240 1200 3240 1230 {}
N 1480 30 1480 0 {}
N 2140 30 2140 0 {}
N 2140 1200 2140 1230 {}
N 3900 30 3900 0 {}
N 3900 1200 3900 1230 {}
N 1920 1200 1920 1230 {}
N 2580 30 2580 0 {}
N 3020 30 3020 0 {}
N 2800 30 2800 0 {}
N 4120 30 4120 0 {}
N 4340 1200 4340 1170 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 30 0 0 {name=MP1 W=2.88 L=4.0 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 60 0 1 {name=l1 lab=A1}
C {lab_pin.sym} 120 30 0 0 {name=l2 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 800 30 0 0 {name=MP2 W=2.88 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 60 0 1 {name=l3 lab=B1}
C {lab_pin.sym} 780 30 0 0 {name=l4 lab=PG}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 210 0 0 {name=RSA_1 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 240 0 1 {name=l5 lab=RSA_n1}
C {lab_pin.sym} 140 210 0 0 {name=l6 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 610 0 0 {name=RSA_2 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 640 0 1 {name=l7 lab=A}
C {lab_pin.sym} 140 610 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 150 0 0 {name=RSB_1 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 210 0 0 {name=RSB_2 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 180 0 1 {name=l9 lab=RSB_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 270 0 0 {name=RSB_3 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 240 0 1 {name=l10 lab=RSB_n2}
C {lab_pin.sym} 800 150 0 0 {name=l11 lab=VSSA}
N 800 150 800 210 {}
N 800 210 800 270 {}
C {lab_pin.sym} 820 300 0 1 {name=l12 lab=B}
C {sky130_fd_pr/pnp_05v5.sym} 140 1200 0 0 {name=Q1 m=1 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 120 1200 0 0 {name=l13 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 390 0 0 {name=R1_1 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 450 0 0 {name=R1_2 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l14 lab=R1_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 510 0 0 {name=R1_3 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 480 0 1 {name=l15 lab=R1_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 570 0 0 {name=R1_4 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 540 0 1 {name=l16 lab=R1_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 630 0 0 {name=R1_5 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 600 0 1 {name=l17 lab=R1_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 690 0 0 {name=R1_6 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 660 0 1 {name=l18 lab=R1_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 750 0 0 {name=R1_7 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l19 lab=R1_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 810 0 0 {name=R1_8 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 780 0 1 {name=l20 lab=R1_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 920 810 2 1 {name=R1_9 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 920 840 0 1 {name=l21 lab=R1_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 920 750 2 1 {name=R1_10 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 920 780 0 1 {name=l22 lab=R1_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 920 690 2 1 {name=R1_11 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l23 lab=R1_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 920 630 2 1 {name=R1_12 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 920 660 0 1 {name=l24 lab=R1_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 920 570 2 1 {name=R1_13 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 920 600 0 1 {name=l25 lab=R1_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 920 510 2 1 {name=R1_14 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 920 540 0 1 {name=l26 lab=R1_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 920 450 2 1 {name=R1_15 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 920 480 0 1 {name=l27 lab=R1_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 920 390 2 1 {name=R1_16 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l28 lab=R1_n15}
C {lab_pin.sym} 800 390 0 0 {name=l29 lab=VSSA}
C {lab_pin.sym} 900 390 0 0 {name=l30 lab=VSSA}
N 820 840 920 840 {}
N 920 360 960 360 {}
N 960 360 960 860 {}
N 960 860 820 860 {}
N 800 390 800 450 {}
N 800 450 800 510 {}
N 800 510 800 570 {}
N 800 570 800 630 {}
N 800 630 800 690 {}
N 800 690 800 750 {}
N 800 750 800 810 {}
N 900 390 900 450 {}
N 900 450 900 510 {}
N 900 510 900 570 {}
N 900 570 900 630 {}
N 900 630 900 690 {}
N 900 690 900 750 {}
N 900 750 900 810 {}
C {lab_pin.sym} 820 860 0 1 {name=l31 lab=E2}
C {sky130_fd_pr/pnp_05v5.sym} 800 1200 0 0 {name=Q2 m=8 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l32 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 950 0 0 {name=R2A_1 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1010 0 0 {name=R2A_2 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 980 0 1 {name=l33 lab=R2A_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1070 0 0 {name=R2A_3 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1040 0 1 {name=l34 lab=R2A_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1130 0 0 {name=R2A_4 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1100 0 1 {name=l35 lab=R2A_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1190 0 0 {name=R2A_5 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1160 0 1 {name=l36 lab=R2A_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1250 0 0 {name=R2A_6 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1220 0 1 {name=l37 lab=R2A_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1310 0 0 {name=R2A_7 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1280 0 1 {name=l38 lab=R2A_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1370 0 0 {name=R2A_8 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1340 0 1 {name=l39 lab=R2A_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1430 0 0 {name=R2A_9 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1400 0 1 {name=l40 lab=R2A_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1430 2 1 {name=R2A_10 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1460 0 1 {name=l41 lab=R2A_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1370 2 1 {name=R2A_11 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1400 0 1 {name=l42 lab=R2A_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1310 2 1 {name=R2A_12 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1340 0 1 {name=l43 lab=R2A_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1250 2 1 {name=R2A_13 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1280 0 1 {name=l44 lab=R2A_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1190 2 1 {name=R2A_14 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1220 0 1 {name=l45 lab=R2A_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1130 2 1 {name=R2A_15 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1160 0 1 {name=l46 lab=R2A_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1070 2 1 {name=R2A_16 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1100 0 1 {name=l47 lab=R2A_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 1010 2 1 {name=R2A_17 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 480 1040 0 1 {name=l48 lab=R2A_n16}
C {lab_pin.sym} 360 950 0 0 {name=l49 lab=VSSA}
C {lab_pin.sym} 460 1010 0 0 {name=l50 lab=VSSA}
N 380 1460 480 1460 {}
N 480 980 520 980 {}
N 520 980 520 1480 {}
N 520 1480 380 1480 {}
N 360 950 360 1010 {}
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
C {lab_pin.sym} 380 920 0 1 {name=l51 lab=A}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 950 0 0 {name=R2B_1 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 1010 0 0 {name=R2B_2 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 980 0 1 {name=l52 lab=R2B_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 1070 0 0 {name=R2B_3 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 1040 0 1 {name=l53 lab=R2B_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 1130 0 0 {name=R2B_4 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 1100 0 1 {name=l54 lab=R2B_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 1190 0 0 {name=R2B_5 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 1160 0 1 {name=l55 lab=R2B_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 1250 0 0 {name=R2B_6 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 1220 0 1 {name=l56 lab=R2B_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 1310 0 0 {name=R2B_7 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 1280 0 1 {name=l57 lab=R2B_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 1370 0 0 {name=R2B_8 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 1340 0 1 {name=l58 lab=R2B_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 1430 0 0 {name=R2B_9 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 1400 0 1 {name=l59 lab=R2B_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 1430 2 1 {name=R2B_10 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 1460 0 1 {name=l60 lab=R2B_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 1370 2 1 {name=R2B_11 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 1400 0 1 {name=l61 lab=R2B_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 1310 2 1 {name=R2B_12 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 1340 0 1 {name=l62 lab=R2B_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 1250 2 1 {name=R2B_13 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 1280 0 1 {name=l63 lab=R2B_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 1190 2 1 {name=R2B_14 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 1220 0 1 {name=l64 lab=R2B_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 1130 2 1 {name=R2B_15 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 1160 0 1 {name=l65 lab=R2B_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 1070 2 1 {name=R2B_16 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 1100 0 1 {name=l66 lab=R2B_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 1010 2 1 {name=R2B_17 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 1040 0 1 {name=l67 lab=R2B_n16}
C {lab_pin.sym} 1020 950 0 0 {name=l68 lab=VSSA}
C {lab_pin.sym} 1120 1010 0 0 {name=l69 lab=VSSA}
N 1040 1460 1140 1460 {}
N 1140 980 1180 980 {}
N 1180 980 1180 1480 {}
N 1180 1480 1040 1480 {}
N 1020 950 1020 1010 {}
N 1020 1010 1020 1070 {}
N 1020 1070 1020 1130 {}
N 1020 1130 1020 1190 {}
N 1020 1190 1020 1250 {}
N 1020 1250 1020 1310 {}
N 1020 1310 1020 1370 {}
N 1020 1370 1020 1430 {}
N 1120 1010 1120 1070 {}
N 1120 1070 1120 1130 {}
N 1120 1130 1120 1190 {}
N 1120 1190 1120 1250 {}
N 1120 1250 1120 1310 {}
N 1120 1310 1120 1370 {}
N 1120 1370 1120 1430 {}
C {lab_pin.sym} 1040 920 0 1 {name=l70 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 3220 210 0 0 {name=MA1 W=1.0 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3200 210 0 0 {name=l71 lab=A1}
C {lab_pin.sym} 3240 240 0 1 {name=l72 lab=T}
C {lab_pin.sym} 3240 210 0 1 {name=l73 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3480 210 0 1 {name=MA2 W=1.0 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 210 0 1 {name=l74 lab=B1}
C {lab_pin.sym} 3460 240 0 0 {name=l75 lab=T}
C {lab_pin.sym} 3460 210 0 0 {name=l76 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3260 30 0 1 {name=MA3 W=8.0 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 60 0 0 {name=l77 lab=AD}
C {lab_pin.sym} 3280 30 0 1 {name=l78 lab=AD}
C {sky130_fd_pr/pfet_01v8.sym} 3440 30 0 0 {name=MA4 W=8.0 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3460 60 0 1 {name=l79 lab=O1}
C {sky130_fd_pr/nfet_01v8.sym} 3220 1200 0 0 {name=MA5 W=0.42 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3200 1200 0 0 {name=l80 lab=NB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3460 1200 0 0 {name=CC W=19.0 L=19.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3460 1170 0 1 {name=l81 lab=O1}
C {sky130_fd_pr/nfet_01v8.sym} 1460 210 0 0 {name=MO W=2.0 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 210 0 0 {name=l82 lab=O1}
C {lab_pin.sym} 1480 240 0 1 {name=l83 lab=OS}
C {lab_pin.sym} 1480 210 0 1 {name=l84 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 1110 0 0 {name=RO_1 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 1170 0 0 {name=RO_2 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 1140 0 1 {name=l85 lab=RO_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 1230 0 0 {name=RO_3 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 1200 0 1 {name=l86 lab=RO_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 1290 0 0 {name=RO_4 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 1260 0 1 {name=l87 lab=RO_n3}
C {lab_pin.sym} 1460 1110 0 0 {name=l88 lab=VSSA}
N 1460 1110 1460 1170 {}
N 1460 1170 1460 1230 {}
N 1460 1230 1460 1290 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 30 0 0 {name=MPD W=2.88 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 60 0 1 {name=l89 lab=PG}
C {lab_pin.sym} 1440 30 0 0 {name=l90 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 2120 30 0 0 {name=MPT W=2.88 L=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 60 0 1 {name=l91 lab=NB1}
C {lab_pin.sym} 2100 30 0 0 {name=l92 lab=PG}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2140 150 0 0 {name=RT_1 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2140 210 0 0 {name=RT_2 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2140 180 0 1 {name=l93 lab=RT_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2140 270 0 0 {name=RT_3 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2140 240 0 1 {name=l94 lab=RT_n2}
C {lab_pin.sym} 2120 150 0 0 {name=l95 lab=VSSA}
N 2120 150 2120 210 {}
N 2120 210 2120 270 {}
C {lab_pin.sym} 2140 300 0 1 {name=l96 lab=NB}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1200 0 0 {name=MNB W=0.42 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1200 0 0 {name=l97 lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 3880 30 0 0 {name=MPS W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 60 0 1 {name=l98 lab=X}
C {lab_pin.sym} 3860 30 0 0 {name=l99 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3880 1200 0 0 {name=MNS2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 1200 0 0 {name=l100 lab=A1}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1200 0 0 {name=MNS1 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 1 {name=l101 lab=PG}
C {lab_pin.sym} 1880 1200 0 0 {name=l102 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 3660 30 0 0 {name=MNS3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3640 30 0 0 {name=l103 lab=X}
C {lab_pin.sym} 3680 60 0 1 {name=l104 lab=O1}
C {lab_pin.sym} 3680 30 0 1 {name=l105 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2600 30 0 1 {name=MPC1 W=2.88 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 60 0 0 {name=l106 lab=IO1}
C {lab_pin.sym} 2620 30 0 1 {name=l107 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 3000 30 0 0 {name=MPC2 W=2.88 L=4.0 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 60 0 1 {name=l108 lab=IO2}
C {lab_pin.sym} 2980 30 0 0 {name=l109 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 2780 30 0 0 {name=MPC3 W=2.88 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 60 0 1 {name=l110 lab=IO3}
C {sky130_fd_pr/pfet_01v8.sym} 4100 30 0 0 {name=DUM_MP1_MP2 W=2.88 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 60 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 4080 30 0 0 {name=l112 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 4320 1200 0 0 {name=DUM_MA1_MA2 W=1 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 1170 0 1 {name=l113 lab=VSSA}
C {lab_pin.sym} 4300 1200 0 0 {name=l114 lab=VSSA}
