v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 1380 0 1 {name=p2 lab=VSSA}
C {iopin.sym} -60 0 0 1 {name=p3 lab=PG}
C {opin.sym} 3740 0 0 0 {name=p4 lab=IO1}
C {opin.sym} 3740 40 0 0 {name=p5 lab=IO2}
C {opin.sym} 3740 80 0 0 {name=p6 lab=IO3}
N 160 60 160 120 {}
N 160 480 160 1050 {}
N 820 60 820 120 {}
N 820 480 820 540 {}
N 820 780 820 1050 {}
N 1700 60 1700 270 {}
N 1700 330 1700 1050 {}
N 1480 60 1480 270 {}
N 2140 60 2140 1050 {}
N 3240 60 3240 1050 {}
N 1520 30 1660 30 {}
N 2180 30 2320 30 {}
N 2620 30 2760 30 {}
N 160 1110 160 1380 {}
N 820 1110 820 1380 {}
N 380 1320 380 1380 {}
N 1040 1320 1040 1380 {}
N 1700 1110 1700 1380 {}
N 2140 1110 2140 1380 {}
N 3240 1110 3240 1380 {}
N 1920 1110 1920 1380 {}
N 3460 1110 3460 1380 {}
N 40 1380 160 1380 {}
N 160 1380 380 1380 {}
N 380 1380 820 1380 {}
N 820 1380 1040 1380 {}
N 1040 1380 1700 1380 {}
N 1700 1380 1920 1380 {}
N 1920 1380 2140 1380 {}
N 2140 1380 3240 1380 {}
N 3240 1380 3460 1380 {}
N 160 0 160 -60 {}
N 820 0 820 -60 {}
N 1480 0 1480 -60 {}
N 1700 0 1700 -60 {}
N 2140 0 2140 -60 {}
N 3240 0 3240 -60 {}
N 2360 0 2360 -60 {}
N 2580 0 2580 -60 {}
N 2800 0 2800 -60 {}
N 3020 0 3020 -60 {}
N 40 -60 160 -60 {}
N 160 -60 820 -60 {}
N 820 -60 1480 -60 {}
N 1480 -60 1700 -60 {}
N 1700 -60 2140 -60 {}
N 2140 -60 2360 -60 {}
N 2360 -60 2580 -60 {}
N 2580 -60 2800 -60 {}
N 2800 -60 3020 -60 {}
N 3020 -60 3240 -60 {}
N 160 30 160 0 {}
N 820 30 820 0 {}
N 1480 30 1480 0 {}
N 1700 30 1700 0 {}
N 1700 1080 1700 1110 {}
N 2140 30 2140 0 {}
N 2140 1080 2140 1110 {}
N 3240 30 3240 0 {}
N 3240 1080 3240 1110 {}
N 1920 1080 1920 1110 {}
N 2360 30 2360 0 {}
N 2580 30 2580 0 {}
N 2800 30 2800 0 {}
N 3020 30 3020 0 {}
N 3460 1080 3460 1050 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 30 0 0 {name=MP1 W=2.38 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 60 0 1 {name=l1 lab=A1}
C {lab_pin.sym} 120 30 0 0 {name=l2 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 800 30 0 0 {name=MP2 W=2.38 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 60 0 1 {name=l3 lab=B1}
C {lab_pin.sym} 780 30 0 0 {name=l4 lab=PG}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 150 0 0 {name=RSA_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 210 0 0 {name=RSA_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 180 0 1 {name=l5 lab=RSA_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 270 0 0 {name=RSA_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 240 0 1 {name=l6 lab=RSA_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 330 0 0 {name=RSA_4 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 300 0 1 {name=l7 lab=RSA_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 390 0 0 {name=RSA_5 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 360 0 1 {name=l8 lab=RSA_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 450 0 0 {name=RSA_6 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 420 0 1 {name=l9 lab=RSA_n5}
C {lab_pin.sym} 140 150 0 0 {name=l10 lab=VSSA}
N 140 150 140 210 {}
N 140 210 140 270 {}
N 140 270 140 330 {}
N 140 330 140 390 {}
N 140 390 140 450 {}
C {lab_pin.sym} 160 480 0 1 {name=l11 lab=A}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 150 0 0 {name=RSB_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 210 0 0 {name=RSB_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 180 0 1 {name=l12 lab=RSB_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 270 0 0 {name=RSB_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 240 0 1 {name=l13 lab=RSB_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 330 0 0 {name=RSB_4 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 300 0 1 {name=l14 lab=RSB_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 390 0 0 {name=RSB_5 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 360 0 1 {name=l15 lab=RSB_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 450 0 0 {name=RSB_6 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l16 lab=RSB_n5}
C {lab_pin.sym} 800 150 0 0 {name=l17 lab=VSSA}
N 800 150 800 210 {}
N 800 210 800 270 {}
N 800 270 800 330 {}
N 800 330 800 390 {}
N 800 390 800 450 {}
C {lab_pin.sym} 820 480 0 1 {name=l18 lab=B}
C {sky130_fd_pr/pnp_05v5.sym} 140 1080 0 0 {name=Q1 m=1 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 120 1080 0 0 {name=l19 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 570 0 0 {name=R1_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 630 0 0 {name=R1_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 600 0 1 {name=l20 lab=R1_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 690 0 0 {name=R1_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 660 0 1 {name=l21 lab=R1_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 820 750 0 0 {name=R1_4 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l22 lab=R1_n3}
C {lab_pin.sym} 800 570 0 0 {name=l23 lab=VSSA}
N 800 570 800 630 {}
N 800 630 800 690 {}
N 800 690 800 750 {}
C {lab_pin.sym} 820 780 0 1 {name=l24 lab=E2}
C {sky130_fd_pr/pnp_05v5.sym} 800 1080 0 0 {name=Q2 m=8 model=pnp_05v5_W3p40L3p40 spiceprefix=X}
C {lab_pin.sym} 780 1080 0 0 {name=l25 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 870 0 0 {name=R2A_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 930 0 0 {name=R2A_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 900 0 1 {name=l26 lab=R2A_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 990 0 0 {name=R2A_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 960 0 1 {name=l27 lab=R2A_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1050 0 0 {name=R2A_4 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1020 0 1 {name=l28 lab=R2A_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1110 0 0 {name=R2A_5 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1080 0 1 {name=l29 lab=R2A_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1170 0 0 {name=R2A_6 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1140 0 1 {name=l30 lab=R2A_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1230 0 0 {name=R2A_7 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1200 0 1 {name=l31 lab=R2A_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 1290 0 0 {name=R2A_8 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 380 1260 0 1 {name=l32 lab=R2A_n7}
C {lab_pin.sym} 360 870 0 0 {name=l33 lab=VSSA}
N 360 870 360 930 {}
N 360 930 360 990 {}
N 360 990 360 1050 {}
N 360 1050 360 1110 {}
N 360 1110 360 1170 {}
N 360 1170 360 1230 {}
N 360 1230 360 1290 {}
C {lab_pin.sym} 380 840 0 1 {name=l34 lab=A}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 870 0 0 {name=R2B_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 930 0 0 {name=R2B_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 900 0 1 {name=l35 lab=R2B_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 990 0 0 {name=R2B_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 960 0 1 {name=l36 lab=R2B_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 1050 0 0 {name=R2B_4 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 1020 0 1 {name=l37 lab=R2B_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 1110 0 0 {name=R2B_5 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 1080 0 1 {name=l38 lab=R2B_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 1170 0 0 {name=R2B_6 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 1140 0 1 {name=l39 lab=R2B_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 1230 0 0 {name=R2B_7 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 1200 0 1 {name=l40 lab=R2B_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 1290 0 0 {name=R2B_8 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 1260 0 1 {name=l41 lab=R2B_n7}
C {lab_pin.sym} 1020 870 0 0 {name=l42 lab=VSSA}
N 1020 870 1020 930 {}
N 1020 930 1020 990 {}
N 1020 990 1020 1050 {}
N 1020 1050 1020 1110 {}
N 1020 1110 1020 1170 {}
N 1020 1170 1020 1230 {}
N 1020 1230 1020 1290 {}
C {lab_pin.sym} 1040 840 0 1 {name=l43 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 1720 300 0 1 {name=MA1 W=0.47 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 300 0 1 {name=l44 lab=A1}
C {lab_pin.sym} 1700 330 0 0 {name=l45 lab=T}
C {lab_pin.sym} 1700 300 0 0 {name=l46 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1460 300 0 0 {name=MA2 W=0.47 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 300 0 0 {name=l47 lab=B1}
C {lab_pin.sym} 1480 330 0 1 {name=l48 lab=T}
C {lab_pin.sym} 1480 300 0 1 {name=l49 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 30 0 1 {name=MA3 W=0.59 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 60 0 0 {name=l50 lab=AD}
C {lab_pin.sym} 1520 30 0 1 {name=l51 lab=AD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 30 0 0 {name=MA4 W=0.59 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 60 0 1 {name=l52 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1080 0 0 {name=MA5 W=0.42 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1080 0 0 {name=l53 lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 2160 30 0 1 {name=MPCB W=2.38 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 60 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 2180 30 0 1 {name=l55 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1080 0 0 {name=MNB W=0.42 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1080 0 0 {name=l56 lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 3220 30 0 0 {name=MPS W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 60 0 1 {name=l57 lab=X}
C {lab_pin.sym} 3200 30 0 0 {name=l58 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3220 1080 0 0 {name=MNS2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3200 1080 0 0 {name=l59 lab=A1}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1080 0 0 {name=MNS1 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1050 0 1 {name=l60 lab=PG}
C {lab_pin.sym} 1880 1080 0 0 {name=l61 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 2340 30 0 0 {name=MPC1 W=2.38 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 60 0 1 {name=l62 lab=IO1}
C {sky130_fd_pr/pfet_01v8.sym} 2600 30 0 1 {name=MPC2 W=2.38 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 60 0 0 {name=l63 lab=IO2}
C {lab_pin.sym} 2620 30 0 1 {name=l64 lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 2780 30 0 0 {name=MPC3 W=2.38 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 60 0 1 {name=l65 lab=IO3}
C {sky130_fd_pr/pfet_01v8.sym} 3000 30 0 0 {name=DUM_MP1_MP2 W=2.38 L=4.0 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 60 0 1 {name=l66 lab=VDDA}
C {lab_pin.sym} 2980 30 0 0 {name=l67 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3440 1080 0 0 {name=DUM_MA1_MA2 W=0.47 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3460 1050 0 1 {name=l68 lab=VSSA}
C {lab_pin.sym} 3420 1080 0 0 {name=l69 lab=VSSA}
