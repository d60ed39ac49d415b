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
C {ipin.sym} -60 0 0 0 {name=p3 lab=PG}
C {iopin.sym} -60 40 0 1 {name=p4 lab=IO2}
C {opin.sym} 1540 0 0 0 {name=p5 lab=IOFF}
N 160 560 160 620 {}
N 1260 310 1260 620 {}
N 40 620 160 620 {}
N 160 620 1260 620 {}
N 1040 250 1040 -60 {}
N 40 -60 1040 -60 {}
N 1040 280 1040 250 {}
N 1260 280 1260 250 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 30 0 0 {name=RX_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 90 0 0 {name=RX_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 60 0 1 {name=l1 lab=RX_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 150 0 0 {name=RX_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 120 0 1 {name=l2 lab=RX_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 210 0 0 {name=RX_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 180 0 1 {name=l3 lab=RX_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 270 0 0 {name=RX_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 240 0 1 {name=l4 lab=RX_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 330 0 0 {name=RX_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 300 0 1 {name=l5 lab=RX_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 390 0 0 {name=RX_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 360 0 1 {name=l6 lab=RX_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 450 0 0 {name=RX_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 420 0 1 {name=l7 lab=RX_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 510 0 0 {name=RX_9 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 160 480 0 1 {name=l8 lab=RX_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 510 2 1 {name=RX_10 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 540 0 1 {name=l9 lab=RX_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 450 2 1 {name=RX_11 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 480 0 1 {name=l10 lab=RX_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 390 2 1 {name=RX_12 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 420 0 1 {name=l11 lab=RX_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 330 2 1 {name=RX_13 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 360 0 1 {name=l12 lab=RX_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 270 2 1 {name=RX_14 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 300 0 1 {name=l13 lab=RX_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 210 2 1 {name=RX_15 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 240 0 1 {name=l14 lab=RX_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 150 2 1 {name=RX_16 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 180 0 1 {name=l15 lab=RX_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 90 2 1 {name=RX_17 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 120 0 1 {name=l16 lab=RX_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 260 30 2 1 {name=RX_18 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 260 60 0 1 {name=l17 lab=RX_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 30 0 0 {name=RX_19 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 0 0 1 {name=l18 lab=RX_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 90 0 0 {name=RX_20 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 60 0 1 {name=l19 lab=RX_n19}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 150 0 0 {name=RX_21 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 120 0 1 {name=l20 lab=RX_n20}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 210 0 0 {name=RX_22 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 180 0 1 {name=l21 lab=RX_n21}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 270 0 0 {name=RX_23 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 240 0 1 {name=l22 lab=RX_n22}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 330 0 0 {name=RX_24 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 300 0 1 {name=l23 lab=RX_n23}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 390 0 0 {name=RX_25 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 360 0 1 {name=l24 lab=RX_n24}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 450 0 0 {name=RX_26 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 420 0 1 {name=l25 lab=RX_n25}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 360 510 0 0 {name=RX_27 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 480 0 1 {name=l26 lab=RX_n26}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 510 2 1 {name=RX_28 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 460 540 0 1 {name=l27 lab=RX_n27}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 450 2 1 {name=RX_29 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 460 480 0 1 {name=l28 lab=RX_n28}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 390 2 1 {name=RX_30 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 460 420 0 1 {name=l29 lab=RX_n29}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 330 2 1 {name=RX_31 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 460 360 0 1 {name=l30 lab=RX_n30}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 270 2 1 {name=RX_32 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 460 300 0 1 {name=l31 lab=RX_n31}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 210 2 1 {name=RX_33 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 460 240 0 1 {name=l32 lab=RX_n32}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 150 2 1 {name=RX_34 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 460 180 0 1 {name=l33 lab=RX_n33}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 90 2 1 {name=RX_35 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 460 120 0 1 {name=l34 lab=RX_n34}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 30 2 1 {name=RX_36 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 460 60 0 1 {name=l35 lab=RX_n35}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 30 0 0 {name=RX_37 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 560 0 0 1 {name=l36 lab=RX_n36}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 90 0 0 {name=RX_38 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 560 60 0 1 {name=l37 lab=RX_n37}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 150 0 0 {name=RX_39 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 560 120 0 1 {name=l38 lab=RX_n38}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 210 0 0 {name=RX_40 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 560 180 0 1 {name=l39 lab=RX_n39}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 270 0 0 {name=RX_41 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 560 240 0 1 {name=l40 lab=RX_n40}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 330 0 0 {name=RX_42 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 560 300 0 1 {name=l41 lab=RX_n41}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 390 0 0 {name=RX_43 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 560 360 0 1 {name=l42 lab=RX_n42}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 450 0 0 {name=RX_44 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 560 420 0 1 {name=l43 lab=RX_n43}
C {lab_pin.sym} 140 30 0 0 {name=l44 lab=VSSA}
C {lab_pin.sym} 240 30 0 0 {name=l45 lab=VSSA}
C {lab_pin.sym} 340 30 0 0 {name=l46 lab=VSSA}
C {lab_pin.sym} 440 30 0 0 {name=l47 lab=VSSA}
C {lab_pin.sym} 540 30 0 0 {name=l48 lab=VSSA}
N 160 540 260 540 {}
N 260 0 360 0 {}
N 360 540 460 540 {}
N 460 0 560 0 {}
N 560 480 560 560 {}
N 560 560 160 560 {}
N 140 30 140 90 {}
N 140 90 140 150 {}
N 140 150 140 210 {}
N 140 210 140 270 {}
N 140 270 140 330 {}
N 140 330 140 390 {}
N 140 390 140 450 {}
N 140 450 140 510 {}
N 240 30 240 90 {}
N 240 90 240 150 {}
N 240 150 240 210 {}
N 240 210 240 270 {}
N 240 270 240 330 {}
N 240 330 240 390 {}
N 240 390 240 450 {}
N 240 450 240 510 {}
N 340 30 340 90 {}
N 340 90 340 150 {}
N 340 150 340 210 {}
N 340 210 340 270 {}
N 340 270 340 330 {}
N 340 330 340 390 {}
N 340 390 340 450 {}
N 340 450 340 510 {}
N 440 30 440 90 {}
N 440 90 440 150 {}
N 440 150 440 210 {}
N 440 210 440 270 {}
N 440 270 440 330 {}
N 440 330 440 390 {}
N 440 390 440 450 {}
N 440 450 440 510 {}
N 540 30 540 90 {}
N 540 90 540 150 {}
N 540 150 540 210 {}
N 540 210 540 270 {}
N 540 270 540 330 {}
N 540 330 540 390 {}
N 540 390 540 450 {}
C {lab_pin.sym} 160 0 0 1 {name=l49 lab=IO2}
C {sky130_fd_pr/pfet_01v8.sym} 1020 280 0 0 {name=MPOFF W=3.9 L=4.0 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 310 0 1 {name=l50 lab=IOFF}
C {lab_pin.sym} 1000 280 0 0 {name=l51 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 1240 280 0 0 {name=MCX W=12 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 250 0 1 {name=l52 lab=VSSA}
C {lab_pin.sym} 1220 280 0 0 {name=l53 lab=IO2}
