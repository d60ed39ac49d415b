v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 800 0 1 {name=p2 lab=VSSA}
C {ipin.sym} 40 0 0 0 {name=p3 lab=PG}
C {iopin.sym} 40 40 0 1 {name=p4 lab=IO1}
C {iopin.sym} 40 80 0 1 {name=p5 lab=IO2}
C {opin.sym} 1980 0 0 0 {name=p6 lab=MIN}
C {opin.sym} 1980 40 0 0 {name=p7 lab=IOFF}
N 380 60 380 400 {}
N 200 430 340 430 {}
N 160 460 160 800 {}
N 380 460 380 800 {}
N 600 740 600 800 {}
N 40 800 160 800 {}
N 160 800 380 800 {}
N 380 800 600 800 {}
N 380 0 380 -60 {}
N 1700 0 1700 -60 {}
N 1480 0 1480 -60 {}
N 40 -60 380 -60 {}
N 380 -60 1480 -60 {}
N 1480 -60 1700 -60 {}
N 160 430 160 460 {}
N 380 430 380 460 {}
N 380 30 380 0 {}
N 1700 30 1700 0 {}
N 1480 30 1480 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 430 0 1 {name=MB1 W=0.42 L=2.0 nf=1 mult=22 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 400 0 0 {name=l1 lab=IO1}
C {lab_pin.sym} 200 430 0 1 {name=l2 lab=IO1}
C {sky130_fd_pr/nfet_01v8.sym} 360 430 0 0 {name=MB2 W=0.42 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 30 0 0 {name=MB4 W=0.42 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 60 0 1 {name=l3 lab=T1}
C {lab_pin.sym} 340 30 0 0 {name=l4 lab=T1}
C {sky130_fd_pr/pfet_01v8.sym} 1680 30 0 0 {name=MB5 W=0.42 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 60 0 1 {name=l5 lab=MIN}
C {lab_pin.sym} 1660 30 0 0 {name=l6 lab=T1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 150 0 0 {name=RX_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 210 0 0 {name=RX_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 180 0 1 {name=l7 lab=RX_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 270 0 0 {name=RX_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 240 0 1 {name=l8 lab=RX_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 330 0 0 {name=RX_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 300 0 1 {name=l9 lab=RX_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 390 0 0 {name=RX_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 360 0 1 {name=l10 lab=RX_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 450 0 0 {name=RX_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 420 0 1 {name=l11 lab=RX_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 510 0 0 {name=RX_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 480 0 1 {name=l12 lab=RX_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 570 0 0 {name=RX_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 540 0 1 {name=l13 lab=RX_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 630 0 0 {name=RX_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 600 0 1 {name=l14 lab=RX_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 690 0 0 {name=RX_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 600 660 0 1 {name=l15 lab=RX_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 690 2 1 {name=RX_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 700 720 0 1 {name=l16 lab=RX_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 630 2 1 {name=RX_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 700 660 0 1 {name=l17 lab=RX_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 570 2 1 {name=RX_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 700 600 0 1 {name=l18 lab=RX_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 510 2 1 {name=RX_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 700 540 0 1 {name=l19 lab=RX_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 450 2 1 {name=RX_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 700 480 0 1 {name=l20 lab=RX_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 390 2 1 {name=RX_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 700 420 0 1 {name=l21 lab=RX_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 330 2 1 {name=RX_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 700 360 0 1 {name=l22 lab=RX_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 270 2 1 {name=RX_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 700 300 0 1 {name=l23 lab=RX_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 210 2 1 {name=RX_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 700 240 0 1 {name=l24 lab=RX_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 700 150 2 1 {name=RX_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 700 180 0 1 {name=l25 lab=RX_n19}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 150 0 0 {name=RX_21 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 120 0 1 {name=l26 lab=RX_n20}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 210 0 0 {name=RX_22 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 180 0 1 {name=l27 lab=RX_n21}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 270 0 0 {name=RX_23 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 240 0 1 {name=l28 lab=RX_n22}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 330 0 0 {name=RX_24 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 300 0 1 {name=l29 lab=RX_n23}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 390 0 0 {name=RX_25 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 360 0 1 {name=l30 lab=RX_n24}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 450 0 0 {name=RX_26 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 420 0 1 {name=l31 lab=RX_n25}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 510 0 0 {name=RX_27 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 480 0 1 {name=l32 lab=RX_n26}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 570 0 0 {name=RX_28 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 540 0 1 {name=l33 lab=RX_n27}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 630 0 0 {name=RX_29 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 600 0 1 {name=l34 lab=RX_n28}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 690 0 0 {name=RX_30 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 660 0 1 {name=l35 lab=RX_n29}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 690 2 1 {name=RX_31 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 900 720 0 1 {name=l36 lab=RX_n30}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 630 2 1 {name=RX_32 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 900 660 0 1 {name=l37 lab=RX_n31}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 570 2 1 {name=RX_33 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 900 600 0 1 {name=l38 lab=RX_n32}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 510 2 1 {name=RX_34 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 900 540 0 1 {name=l39 lab=RX_n33}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 450 2 1 {name=RX_35 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 900 480 0 1 {name=l40 lab=RX_n34}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 390 2 1 {name=RX_36 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 900 420 0 1 {name=l41 lab=RX_n35}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 330 2 1 {name=RX_37 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 900 360 0 1 {name=l42 lab=RX_n36}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 270 2 1 {name=RX_38 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 900 300 0 1 {name=l43 lab=RX_n37}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 210 2 1 {name=RX_39 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 900 240 0 1 {name=l44 lab=RX_n38}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 150 2 1 {name=RX_40 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 900 180 0 1 {name=l45 lab=RX_n39}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 150 0 0 {name=RX_41 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1000 120 0 1 {name=l46 lab=RX_n40}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 210 0 0 {name=RX_42 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1000 180 0 1 {name=l47 lab=RX_n41}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 270 0 0 {name=RX_43 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1000 240 0 1 {name=l48 lab=RX_n42}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 330 0 0 {name=RX_44 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1000 300 0 1 {name=l49 lab=RX_n43}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 390 0 0 {name=RX_45 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1000 360 0 1 {name=l50 lab=RX_n44}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 450 0 0 {name=RX_46 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1000 420 0 1 {name=l51 lab=RX_n45}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 510 0 0 {name=RX_47 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1000 480 0 1 {name=l52 lab=RX_n46}
C {lab_pin.sym} 580 150 0 0 {name=l53 lab=VSSA}
C {lab_pin.sym} 680 150 0 0 {name=l54 lab=VSSA}
C {lab_pin.sym} 780 150 0 0 {name=l55 lab=VSSA}
C {lab_pin.sym} 880 150 0 0 {name=l56 lab=VSSA}
C {lab_pin.sym} 980 150 0 0 {name=l57 lab=VSSA}
N 600 720 700 720 {}
N 700 120 800 120 {}
N 800 720 900 720 {}
N 900 120 1000 120 {}
N 1000 540 1000 740 {}
N 1000 740 600 740 {}
N 580 150 580 210 {}
N 580 210 580 270 {}
N 580 270 580 330 {}
N 580 330 580 390 {}
N 580 390 580 450 {}
N 580 450 580 510 {}
N 580 510 580 570 {}
N 580 570 580 630 {}
N 580 630 580 690 {}
N 680 150 680 210 {}
N 680 210 680 270 {}
N 680 270 680 330 {}
N 680 330 680 390 {}
N 680 390 680 450 {}
N 680 450 680 510 {}
N 680 510 680 570 {}
N 680 570 680 630 {}
N 680 630 680 690 {}
N 780 150 780 210 {}
N 780 210 780 270 {}
N 780 270 780 330 {}
N 780 330 780 390 {}
N 780 390 780 450 {}
N 780 450 780 510 {}
N 780 510 780 570 {}
N 780 570 780 630 {}
N 780 630 780 690 {}
N 880 150 880 210 {}
N 880 210 880 270 {}
N 880 270 880 330 {}
N 880 330 880 390 {}
N 880 390 880 450 {}
N 880 450 880 510 {}
N 880 510 880 570 {}
N 880 570 880 630 {}
N 880 630 880 690 {}
N 980 150 980 210 {}
N 980 210 980 270 {}
N 980 270 980 330 {}
N 980 330 980 390 {}
N 980 390 980 450 {}
N 980 450 980 510 {}
C {lab_pin.sym} 600 120 0 1 {name=l58 lab=IO2}
C {sky130_fd_pr/pfet_01v8.sym} 1460 30 0 0 {name=MPOFF W=3.9 L=4.0 nf=1 mult=9 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 60 0 1 {name=l59 lab=IOFF}
C {lab_pin.sym} 1440 30 0 0 {name=l60 lab=PG}
