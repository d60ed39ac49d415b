v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 620 0 1 {name=p2 lab=VSSA}
C {ipin.sym} 40 0 0 0 {name=p3 lab=PG}
C {iopin.sym} 40 40 0 1 {name=p4 lab=IO1}
C {iopin.sym} 40 80 0 1 {name=p5 lab=IO2}
C {opin.sym} 1980 0 0 0 {name=p6 lab=MIN}
C {opin.sym} 1980 40 0 0 {name=p7 lab=IOFF}
N 600 60 600 310 {}
N 640 30 780 30 {}
N 380 370 380 620 {}
N 600 370 600 620 {}
N 1040 560 1040 620 {}
N 40 620 380 620 {}
N 380 620 600 620 {}
N 600 620 1040 620 {}
N 600 0 600 -60 {}
N 820 0 820 -60 {}
N 160 0 160 -60 {}
N 40 -60 160 -60 {}
N 160 -60 600 -60 {}
N 600 -60 820 -60 {}
N 380 340 380 370 {}
N 600 340 600 370 {}
N 600 30 600 0 {}
N 820 30 820 0 {}
N 160 30 160 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 340 0 0 {name=MB1 W=0.42 L=2.0 nf=1 mult=22 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 310 0 1 {name=l1 lab=IO1}
C {lab_pin.sym} 340 340 0 0 {name=l2 lab=IO1}
C {sky130_fd_pr/nfet_01v8.sym} 580 340 0 0 {name=MB2 W=0.42 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 340 0 0 {name=l3 lab=IO1}
C {sky130_fd_pr/pfet_01v8.sym} 620 30 0 1 {name=MB4 W=0.42 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 60 0 0 {name=l4 lab=T1}
C {lab_pin.sym} 640 30 0 1 {name=l5 lab=T1}
C {sky130_fd_pr/pfet_01v8.sym} 800 30 0 0 {name=MB5 W=0.42 L=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 60 0 1 {name=l6 lab=MIN}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 150 0 0 {name=RX_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 210 0 0 {name=RX_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 180 0 1 {name=l7 lab=RX_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 270 0 0 {name=RX_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 240 0 1 {name=l8 lab=RX_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 330 0 0 {name=RX_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 300 0 1 {name=l9 lab=RX_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 390 0 0 {name=RX_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 360 0 1 {name=l10 lab=RX_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 450 0 0 {name=RX_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 420 0 1 {name=l11 lab=RX_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 510 0 0 {name=RX_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 480 0 1 {name=l12 lab=RX_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 510 2 1 {name=RX_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 540 0 1 {name=l13 lab=RX_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 450 2 1 {name=RX_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 480 0 1 {name=l14 lab=RX_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 390 2 1 {name=RX_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 420 0 1 {name=l15 lab=RX_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 330 2 1 {name=RX_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 360 0 1 {name=l16 lab=RX_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 270 2 1 {name=RX_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 300 0 1 {name=l17 lab=RX_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 210 2 1 {name=RX_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 240 0 1 {name=l18 lab=RX_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 150 2 1 {name=RX_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 180 0 1 {name=l19 lab=RX_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 150 0 0 {name=RX_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 120 0 1 {name=l20 lab=RX_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 210 0 0 {name=RX_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 180 0 1 {name=l21 lab=RX_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 270 0 0 {name=RX_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 240 0 1 {name=l22 lab=RX_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 330 0 0 {name=RX_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 300 0 1 {name=l23 lab=RX_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 390 0 0 {name=RX_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 360 0 1 {name=l24 lab=RX_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 450 0 0 {name=RX_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 420 0 1 {name=l25 lab=RX_n19}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 510 0 0 {name=RX_21 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 480 0 1 {name=l26 lab=RX_n20}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 510 2 1 {name=RX_22 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1340 540 0 1 {name=l27 lab=RX_n21}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 450 2 1 {name=RX_23 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1340 480 0 1 {name=l28 lab=RX_n22}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 390 2 1 {name=RX_24 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1340 420 0 1 {name=l29 lab=RX_n23}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 330 2 1 {name=RX_25 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1340 360 0 1 {name=l30 lab=RX_n24}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 270 2 1 {name=RX_26 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1340 300 0 1 {name=l31 lab=RX_n25}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 210 2 1 {name=RX_27 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1340 240 0 1 {name=l32 lab=RX_n26}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 150 2 1 {name=RX_28 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1340 180 0 1 {name=l33 lab=RX_n27}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 150 0 0 {name=RX_29 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 120 0 1 {name=l34 lab=RX_n28}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 210 0 0 {name=RX_30 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 180 0 1 {name=l35 lab=RX_n29}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 270 0 0 {name=RX_31 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 240 0 1 {name=l36 lab=RX_n30}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 330 0 0 {name=RX_32 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 300 0 1 {name=l37 lab=RX_n31}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 390 0 0 {name=RX_33 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 360 0 1 {name=l38 lab=RX_n32}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 450 0 0 {name=RX_34 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 420 0 1 {name=l39 lab=RX_n33}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 510 0 0 {name=RX_35 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 480 0 1 {name=l40 lab=RX_n34}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1540 510 2 1 {name=RX_36 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1540 540 0 1 {name=l41 lab=RX_n35}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1540 450 2 1 {name=RX_37 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1540 480 0 1 {name=l42 lab=RX_n36}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1540 390 2 1 {name=RX_38 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1540 420 0 1 {name=l43 lab=RX_n37}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1540 330 2 1 {name=RX_39 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1540 360 0 1 {name=l44 lab=RX_n38}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1540 270 2 1 {name=RX_40 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1540 300 0 1 {name=l45 lab=RX_n39}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1540 210 2 1 {name=RX_41 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1540 240 0 1 {name=l46 lab=RX_n40}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1540 150 2 1 {name=RX_42 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1540 180 0 1 {name=l47 lab=RX_n41}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 150 0 0 {name=RX_43 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1640 120 0 1 {name=l48 lab=RX_n42}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 210 0 0 {name=RX_44 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1640 180 0 1 {name=l49 lab=RX_n43}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 270 0 0 {name=RX_45 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1640 240 0 1 {name=l50 lab=RX_n44}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 330 0 0 {name=RX_46 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1640 300 0 1 {name=l51 lab=RX_n45}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1640 390 0 0 {name=RX_47 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1640 360 0 1 {name=l52 lab=RX_n46}
C {lab_pin.sym} 1020 150 0 0 {name=l53 lab=VSSA}
C {lab_pin.sym} 1120 150 0 0 {name=l54 lab=VSSA}
C {lab_pin.sym} 1220 150 0 0 {name=l55 lab=VSSA}
C {lab_pin.sym} 1320 150 0 0 {name=l56 lab=VSSA}
C {lab_pin.sym} 1420 150 0 0 {name=l57 lab=VSSA}
C {lab_pin.sym} 1520 150 0 0 {name=l58 lab=VSSA}
C {lab_pin.sym} 1620 150 0 0 {name=l59 lab=VSSA}
N 1040 540 1140 540 {}
N 1140 120 1240 120 {}
N 1240 540 1340 540 {}
N 1340 120 1440 120 {}
N 1440 540 1540 540 {}
N 1540 120 1640 120 {}
N 1640 420 1640 560 {}
N 1640 560 1040 560 {}
N 1020 150 1020 210 {}
N 1020 210 1020 270 {}
N 1020 270 1020 330 {}
N 1020 330 1020 390 {}
N 1020 390 1020 450 {}
N 1020 450 1020 510 {}
N 1120 150 1120 210 {}
N 1120 210 1120 270 {}
N 1120 270 1120 330 {}
N 1120 330 1120 390 {}
N 1120 390 1120 450 {}
N 1120 450 1120 510 {}
N 1220 150 1220 210 {}
N 1220 210 1220 270 {}
N 1220 270 1220 330 {}
N 1220 330 1220 390 {}
N 1220 390 1220 450 {}
N 1220 450 1220 510 {}
N 1320 150 1320 210 {}
N 1320 210 1320 270 {}
N 1320 270 1320 330 {}
N 1320 330 1320 390 {}
N 1320 390 1320 450 {}
N 1320 450 1320 510 {}
N 1420 150 1420 210 {}
N 1420 210 1420 270 {}
N 1420 270 1420 330 {}
N 1420 330 1420 390 {}
N 1420 390 1420 450 {}
N 1420 450 1420 510 {}
N 1520 150 1520 210 {}
N 1520 210 1520 270 {}
N 1520 270 1520 330 {}
N 1520 330 1520 390 {}
N 1520 390 1520 450 {}
N 1520 450 1520 510 {}
N 1620 150 1620 210 {}
N 1620 210 1620 270 {}
N 1620 270 1620 330 {}
N 1620 330 1620 390 {}
C {lab_pin.sym} 1040 120 0 1 {name=l60 lab=IO2}
C {sky130_fd_pr/pfet_01v8.sym} 140 30 0 0 {name=MPOFF W=3.9 L=4.0 nf=1 mult=9 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 60 0 1 {name=l61 lab=IOFF}
C {lab_pin.sym} 120 30 0 0 {name=l62 lab=PG}
