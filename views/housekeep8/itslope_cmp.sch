v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 1100 0 1 {name=p2 lab=VSSA}
C {iopin.sym} 5940 0 0 0 {name=p3 lab=PA}
C {iopin.sym} 5940 40 0 0 {name=p4 lab=PB}
C {iopin.sym} 5940 80 0 0 {name=p5 lab=MA}
C {iopin.sym} 5940 120 0 0 {name=p6 lab=MB}
C {ipin.sym} -60 0 0 0 {name=p7 lab=AZ}
C {ipin.sym} -60 40 0 0 {name=p8 lab=CLK}
C {iopin.sym} -60 80 0 1 {name=p9 lab=IB}
C {iopin.sym} 5940 160 0 0 {name=p10 lab=OUT}
N 160 310 160 620 {}
N 160 680 160 740 {}
N 380 310 380 620 {}
N 600 310 600 620 {}
N 600 680 600 740 {}
N 820 310 820 620 {}
N 2360 310 2360 980 {}
N 1040 560 1040 620 {}
N 1040 680 1040 980 {}
N 1700 560 1700 620 {}
N 1260 680 1260 740 {}
N 1260 800 1260 980 {}
N 1920 680 1920 740 {}
N 2580 310 2580 980 {}
N 3020 310 3020 620 {}
N 3020 680 3020 740 {}
N 3020 800 3020 980 {}
N 3240 310 3240 620 {}
N 3240 680 3240 740 {}
N 3900 310 3900 980 {}
N 4340 310 4340 980 {}
N 4120 310 4120 980 {}
N 4560 310 4560 980 {}
N 4780 310 4780 620 {}
N 4780 680 4780 980 {}
N 5220 310 5220 620 {}
N 5220 680 5220 980 {}
N 3500 280 3640 280 {}
N 2360 1040 2360 1100 {}
N 1040 1040 1040 1100 {}
N 2800 1040 2800 1100 {}
N 1260 1040 1260 1100 {}
N 1700 1040 1700 1100 {}
N 2580 1040 2580 1100 {}
N 3020 1040 3020 1100 {}
N 3900 1040 3900 1100 {}
N 4340 1040 4340 1100 {}
N 4120 1040 4120 1100 {}
N 4560 1040 4560 1100 {}
N 4780 1040 4780 1100 {}
N 5220 1040 5220 1100 {}
N 5660 1040 5660 1100 {}
N 40 1100 1040 1100 {}
N 1040 1100 1260 1100 {}
N 1260 1100 1700 1100 {}
N 1700 1100 2360 1100 {}
N 2360 1100 2580 1100 {}
N 2580 1100 2800 1100 {}
N 2800 1100 3020 1100 {}
N 3020 1100 3900 1100 {}
N 3900 1100 4120 1100 {}
N 4120 1100 4340 1100 {}
N 4340 1100 4560 1100 {}
N 4560 1100 4780 1100 {}
N 4780 1100 5220 1100 {}
N 5220 1100 5660 1100 {}
N 2360 250 2360 -60 {}
N 1040 0 1040 -60 {}
N 1700 0 1700 -60 {}
N 2580 250 2580 -60 {}
N 3020 250 3020 -60 {}
N 3240 250 3240 -60 {}
N 3460 250 3460 -60 {}
N 3680 250 3680 -60 {}
N 3900 250 3900 -60 {}
N 4340 250 4340 -60 {}
N 4120 250 4120 -60 {}
N 4560 250 4560 -60 {}
N 4780 250 4780 -60 {}
N 5000 250 5000 -60 {}
N 5220 250 5220 -60 {}
N 5440 250 5440 -60 {}
N 40 -60 1040 -60 {}
N 1040 -60 1700 -60 {}
N 1700 -60 2360 -60 {}
N 2360 -60 2580 -60 {}
N 2580 -60 3020 -60 {}
N 3020 -60 3240 -60 {}
N 3240 -60 3460 -60 {}
N 3460 -60 3680 -60 {}
N 3680 -60 3900 -60 {}
N 3900 -60 4120 -60 {}
N 4120 -60 4340 -60 {}
N 4340 -60 4560 -60 {}
N 4560 -60 4780 -60 {}
N 4780 -60 5000 -60 {}
N 5000 -60 5220 -60 {}
N 5220 -60 5440 -60 {}
N 2360 1010 2360 1040 {}
N 2360 280 2360 250 {}
N 1040 1010 1040 1040 {}
N 2800 1010 2800 1040 {}
N 2580 1010 2580 1040 {}
N 2580 280 2580 250 {}
N 3020 1010 3020 1040 {}
N 3020 280 3020 250 {}
N 3240 280 3240 250 {}
N 3460 280 3460 250 {}
N 3680 280 3680 250 {}
N 3900 1010 3900 1040 {}
N 3900 280 3900 250 {}
N 4340 1010 4340 1040 {}
N 4340 280 4340 250 {}
N 4120 1010 4120 1040 {}
N 4120 280 4120 250 {}
N 4560 1010 4560 1040 {}
N 4560 280 4560 250 {}
N 4780 1010 4780 1040 {}
N 4780 280 4780 250 {}
N 5000 280 5000 250 {}
N 5220 1010 5220 1040 {}
N 5220 280 5220 250 {}
N 5440 280 5440 250 {}
N 5660 1010 5660 980 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 650 0 0 {name=SPA_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 650 0 0 {name=l1 lab=AZ}
C {lab_pin.sym} 160 680 0 1 {name=l2 lab=INP}
C {lab_pin.sym} 160 650 0 1 {name=l3 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 140 280 0 0 {name=SPA_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 310 0 1 {name=l4 lab=PA}
C {lab_pin.sym} 120 280 0 0 {name=l5 lab=AZB}
C {lab_pin.sym} 160 250 0 1 {name=l6 lab=INP}
C {lab_pin.sym} 160 280 0 1 {name=l7 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 650 0 1 {name=SPB_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 650 0 1 {name=l8 lab=AZB}
C {lab_pin.sym} 380 680 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 380 650 0 0 {name=l10 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 280 0 1 {name=SPB_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 310 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 420 280 0 1 {name=l12 lab=AZ}
C {lab_pin.sym} 380 250 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 380 280 0 0 {name=l14 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 580 650 0 0 {name=SMA_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 650 0 0 {name=l15 lab=AZ}
C {lab_pin.sym} 600 680 0 1 {name=l16 lab=INM}
C {lab_pin.sym} 600 650 0 1 {name=l17 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 580 280 0 0 {name=SMA_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 310 0 1 {name=l18 lab=MA}
C {lab_pin.sym} 560 280 0 0 {name=l19 lab=AZB}
C {lab_pin.sym} 600 250 0 1 {name=l20 lab=INM}
C {lab_pin.sym} 600 280 0 1 {name=l21 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 840 650 0 1 {name=SMB_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 650 0 1 {name=l22 lab=AZB}
C {lab_pin.sym} 820 680 0 0 {name=l23 lab=INM}
C {lab_pin.sym} 820 650 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 840 280 0 1 {name=SMB_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 310 0 0 {name=l25 lab=MB}
C {lab_pin.sym} 860 280 0 1 {name=l26 lab=AZ}
C {lab_pin.sym} 820 250 0 0 {name=l27 lab=INM}
C {lab_pin.sym} 820 280 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1010 0 0 {name=MI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1010 0 0 {name=l29 lab=AZ}
C {sky130_fd_pr/pfet_01v8.sym} 2340 280 0 0 {name=MI2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 310 0 1 {name=l30 lab=AZB}
C {lab_pin.sym} 2320 280 0 0 {name=l31 lab=AZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 770 0 0 {name=CAZ1 W=10.0 L=10.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 160 800 0 1 {name=l32 lab=GP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 770 0 0 {name=CAZ2 W=10.0 L=10.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 800 0 1 {name=l33 lab=GM}
C {sky130_fd_pr/nfet_01v8.sym} 1020 650 0 0 {name=MN1 W=0.87 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 650 0 0 {name=l34 lab=GP}
C {lab_pin.sym} 1040 680 0 1 {name=l35 lab=TP}
C {lab_pin.sym} 1040 650 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 650 0 0 {name=MN2 W=0.87 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 650 0 0 {name=l37 lab=GM}
C {lab_pin.sym} 1700 680 0 1 {name=l38 lab=TP}
C {lab_pin.sym} 1700 650 0 1 {name=l39 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 30 0 0 {name=RL1_1 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 90 0 0 {name=RL1_2 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 60 0 1 {name=l40 lab=RL1_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 150 0 0 {name=RL1_3 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 120 0 1 {name=l41 lab=RL1_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 210 0 0 {name=RL1_4 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 180 0 1 {name=l42 lab=RL1_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 270 0 0 {name=RL1_5 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 240 0 1 {name=l43 lab=RL1_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 330 0 0 {name=RL1_6 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 300 0 1 {name=l44 lab=RL1_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 390 0 0 {name=RL1_7 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 360 0 1 {name=l45 lab=RL1_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 450 0 0 {name=RL1_8 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 420 0 1 {name=l46 lab=RL1_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 510 0 0 {name=RL1_9 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 480 0 1 {name=l47 lab=RL1_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 510 2 1 {name=RL1_10 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 540 0 1 {name=l48 lab=RL1_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 450 2 1 {name=RL1_11 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 480 0 1 {name=l49 lab=RL1_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 390 2 1 {name=RL1_12 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 420 0 1 {name=l50 lab=RL1_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 330 2 1 {name=RL1_13 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 360 0 1 {name=l51 lab=RL1_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 270 2 1 {name=RL1_14 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 300 0 1 {name=l52 lab=RL1_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 210 2 1 {name=RL1_15 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 240 0 1 {name=l53 lab=RL1_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 150 2 1 {name=RL1_16 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 180 0 1 {name=l54 lab=RL1_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 90 2 1 {name=RL1_17 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 120 0 1 {name=l55 lab=RL1_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 30 2 1 {name=RL1_18 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 60 0 1 {name=l56 lab=RL1_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 30 0 0 {name=RL1_19 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 0 0 1 {name=l57 lab=RL1_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 90 0 0 {name=RL1_20 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 60 0 1 {name=l58 lab=RL1_n19}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 150 0 0 {name=RL1_21 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 120 0 1 {name=l59 lab=RL1_n20}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 210 0 0 {name=RL1_22 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 180 0 1 {name=l60 lab=RL1_n21}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 270 0 0 {name=RL1_23 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 240 0 1 {name=l61 lab=RL1_n22}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 330 0 0 {name=RL1_24 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 300 0 1 {name=l62 lab=RL1_n23}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 390 0 0 {name=RL1_25 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 360 0 1 {name=l63 lab=RL1_n24}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 450 0 0 {name=RL1_26 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 420 0 1 {name=l64 lab=RL1_n25}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 510 0 0 {name=RL1_27 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 480 0 1 {name=l65 lab=RL1_n26}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 510 2 1 {name=RL1_28 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1340 540 0 1 {name=l66 lab=RL1_n27}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 450 2 1 {name=RL1_29 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1340 480 0 1 {name=l67 lab=RL1_n28}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 390 2 1 {name=RL1_30 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1340 420 0 1 {name=l68 lab=RL1_n29}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 330 2 1 {name=RL1_31 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1340 360 0 1 {name=l69 lab=RL1_n30}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 270 2 1 {name=RL1_32 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1340 300 0 1 {name=l70 lab=RL1_n31}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1340 210 2 1 {name=RL1_33 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1340 240 0 1 {name=l71 lab=RL1_n32}
C {lab_pin.sym} 1020 30 0 0 {name=l72 lab=VSSA}
C {lab_pin.sym} 1120 30 0 0 {name=l73 lab=VSSA}
C {lab_pin.sym} 1220 30 0 0 {name=l74 lab=VSSA}
C {lab_pin.sym} 1320 210 0 0 {name=l75 lab=VSSA}
N 1040 540 1140 540 {}
N 1140 0 1240 0 {}
N 1240 540 1340 540 {}
N 1340 180 1380 180 {}
N 1380 180 1380 560 {}
N 1380 560 1040 560 {}
N 1020 30 1020 90 {}
N 1020 90 1020 150 {}
N 1020 150 1020 210 {}
N 1020 210 1020 270 {}
N 1020 270 1020 330 {}
N 1020 330 1020 390 {}
N 1020 390 1020 450 {}
N 1020 450 1020 510 {}
N 1120 30 1120 90 {}
N 1120 90 1120 150 {}
N 1120 150 1120 210 {}
N 1120 210 1120 270 {}
N 1120 270 1120 330 {}
N 1120 330 1120 390 {}
N 1120 390 1120 450 {}
N 1120 450 1120 510 {}
N 1220 30 1220 90 {}
N 1220 90 1220 150 {}
N 1220 150 1220 210 {}
N 1220 210 1220 270 {}
N 1220 270 1220 330 {}
N 1220 330 1220 390 {}
N 1220 390 1220 450 {}
N 1220 450 1220 510 {}
N 1320 210 1320 270 {}
N 1320 270 1320 330 {}
N 1320 330 1320 390 {}
N 1320 390 1320 450 {}
N 1320 450 1320 510 {}
C {lab_pin.sym} 1040 560 0 1 {name=l76 lab=OM}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 30 0 0 {name=RL2_1 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 90 0 0 {name=RL2_2 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 60 0 1 {name=l77 lab=RL2_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 150 0 0 {name=RL2_3 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 120 0 1 {name=l78 lab=RL2_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 210 0 0 {name=RL2_4 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 180 0 1 {name=l79 lab=RL2_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 270 0 0 {name=RL2_5 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 240 0 1 {name=l80 lab=RL2_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 330 0 0 {name=RL2_6 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 300 0 1 {name=l81 lab=RL2_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 390 0 0 {name=RL2_7 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 360 0 1 {name=l82 lab=RL2_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 450 0 0 {name=RL2_8 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 420 0 1 {name=l83 lab=RL2_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 510 0 0 {name=RL2_9 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 480 0 1 {name=l84 lab=RL2_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 510 2 1 {name=RL2_10 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 540 0 1 {name=l85 lab=RL2_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 450 2 1 {name=RL2_11 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 480 0 1 {name=l86 lab=RL2_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 390 2 1 {name=RL2_12 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 420 0 1 {name=l87 lab=RL2_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 330 2 1 {name=RL2_13 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 360 0 1 {name=l88 lab=RL2_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 270 2 1 {name=RL2_14 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 300 0 1 {name=l89 lab=RL2_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 210 2 1 {name=RL2_15 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 240 0 1 {name=l90 lab=RL2_n14}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 150 2 1 {name=RL2_16 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 180 0 1 {name=l91 lab=RL2_n15}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 90 2 1 {name=RL2_17 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 120 0 1 {name=l92 lab=RL2_n16}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 30 2 1 {name=RL2_18 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 60 0 1 {name=l93 lab=RL2_n17}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 30 0 0 {name=RL2_19 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 0 0 1 {name=l94 lab=RL2_n18}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 90 0 0 {name=RL2_20 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 60 0 1 {name=l95 lab=RL2_n19}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 150 0 0 {name=RL2_21 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 120 0 1 {name=l96 lab=RL2_n20}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 210 0 0 {name=RL2_22 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 180 0 1 {name=l97 lab=RL2_n21}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 270 0 0 {name=RL2_23 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 240 0 1 {name=l98 lab=RL2_n22}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 330 0 0 {name=RL2_24 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 300 0 1 {name=l99 lab=RL2_n23}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 390 0 0 {name=RL2_25 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 360 0 1 {name=l100 lab=RL2_n24}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 450 0 0 {name=RL2_26 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 420 0 1 {name=l101 lab=RL2_n25}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 510 0 0 {name=RL2_27 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 480 0 1 {name=l102 lab=RL2_n26}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 510 2 1 {name=RL2_28 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 540 0 1 {name=l103 lab=RL2_n27}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 450 2 1 {name=RL2_29 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 480 0 1 {name=l104 lab=RL2_n28}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 390 2 1 {name=RL2_30 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 420 0 1 {name=l105 lab=RL2_n29}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 330 2 1 {name=RL2_31 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 360 0 1 {name=l106 lab=RL2_n30}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 270 2 1 {name=RL2_32 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 300 0 1 {name=l107 lab=RL2_n31}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 210 2 1 {name=RL2_33 L=9.89 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 240 0 1 {name=l108 lab=RL2_n32}
C {lab_pin.sym} 1680 30 0 0 {name=l109 lab=VSSA}
C {lab_pin.sym} 1780 30 0 0 {name=l110 lab=VSSA}
C {lab_pin.sym} 1880 30 0 0 {name=l111 lab=VSSA}
C {lab_pin.sym} 1980 210 0 0 {name=l112 lab=VSSA}
N 1700 540 1800 540 {}
N 1800 0 1900 0 {}
N 1900 540 2000 540 {}
N 2000 180 2040 180 {}
N 2040 180 2040 560 {}
N 2040 560 1700 560 {}
N 1680 30 1680 90 {}
N 1680 90 1680 150 {}
N 1680 150 1680 210 {}
N 1680 210 1680 270 {}
N 1680 270 1680 330 {}
N 1680 330 1680 390 {}
N 1680 390 1680 450 {}
N 1680 450 1680 510 {}
N 1780 30 1780 90 {}
N 1780 90 1780 150 {}
N 1780 150 1780 210 {}
N 1780 210 1780 270 {}
N 1780 270 1780 330 {}
N 1780 330 1780 390 {}
N 1780 390 1780 450 {}
N 1780 450 1780 510 {}
N 1880 30 1880 90 {}
N 1880 90 1880 150 {}
N 1880 150 1880 210 {}
N 1880 210 1880 270 {}
N 1880 270 1880 330 {}
N 1880 330 1880 390 {}
N 1880 390 1880 450 {}
N 1880 450 1880 510 {}
N 1980 210 1980 270 {}
N 1980 270 1980 330 {}
N 1980 330 1980 390 {}
N 1980 390 1980 450 {}
N 1980 450 1980 510 {}
C {lab_pin.sym} 1700 560 0 1 {name=l113 lab=OP}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1010 0 0 {name=MN5 W=0.42 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1010 0 0 {name=l114 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 2780 1010 0 0 {name=MN6 W=0.42 L=2.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 980 0 1 {name=l115 lab=IB}
C {lab_pin.sym} 2760 1010 0 0 {name=l116 lab=IB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1010 0 0 {name=CL1 W=3.16 L=3.16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1010 0 0 {name=CL2 W=3.16 L=3.16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 980 0 1 {name=l117 lab=OP}
C {sky130_fd_pr/nfet_01v8.sym} 1240 770 0 0 {name=SAZ1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l118 lab=AZ}
C {lab_pin.sym} 1260 800 0 1 {name=l119 lab=OM}
C {lab_pin.sym} 1260 770 0 1 {name=l120 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1900 770 0 0 {name=SAZ2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 770 0 0 {name=l121 lab=AZ}
C {lab_pin.sym} 1920 800 0 1 {name=l122 lab=OP}
C {lab_pin.sym} 1920 770 0 1 {name=l123 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1240 650 0 0 {name=SAZP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 680 0 1 {name=l124 lab=GP}
C {lab_pin.sym} 1220 650 0 0 {name=l125 lab=AZB}
C {lab_pin.sym} 1260 620 0 1 {name=l126 lab=OM}
C {lab_pin.sym} 1260 650 0 1 {name=l127 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1900 650 0 0 {name=SAZP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 680 0 1 {name=l128 lab=GM}
C {lab_pin.sym} 1880 650 0 0 {name=l129 lab=AZB}
C {lab_pin.sym} 1920 620 0 1 {name=l130 lab=OP}
C {lab_pin.sym} 1920 650 0 1 {name=l131 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1010 0 1 {name=MC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1010 0 1 {name=l132 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 2600 280 0 1 {name=MC2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 310 0 0 {name=l133 lab=CLKL}
C {lab_pin.sym} 2620 280 0 1 {name=l134 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1010 0 0 {name=ML9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1010 0 0 {name=l135 lab=CLKL}
C {sky130_fd_pr/nfet_01v8.sym} 3000 770 0 0 {name=ML1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 770 0 0 {name=l136 lab=OM}
C {lab_pin.sym} 3020 800 0 1 {name=l137 lab=TL}
C {lab_pin.sym} 3020 770 0 1 {name=l138 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3260 770 0 1 {name=ML2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 770 0 1 {name=l139 lab=OP}
C {lab_pin.sym} 3240 800 0 0 {name=l140 lab=TL}
C {lab_pin.sym} 3240 770 0 0 {name=l141 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3000 650 0 0 {name=ML3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 650 0 0 {name=l142 lab=QP}
C {lab_pin.sym} 3020 680 0 1 {name=l143 lab=XM}
C {lab_pin.sym} 3020 650 0 1 {name=l144 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3260 650 0 1 {name=ML4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 650 0 1 {name=l145 lab=QM}
C {lab_pin.sym} 3240 680 0 0 {name=l146 lab=XP}
C {lab_pin.sym} 3240 650 0 0 {name=l147 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3000 280 0 0 {name=ML5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 310 0 1 {name=l148 lab=QM}
C {lab_pin.sym} 2980 280 0 0 {name=l149 lab=QP}
C {sky130_fd_pr/pfet_01v8.sym} 3260 280 0 1 {name=ML6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 310 0 0 {name=l150 lab=QP}
C {lab_pin.sym} 3280 280 0 1 {name=l151 lab=QM}
C {sky130_fd_pr/pfet_01v8.sym} 3480 280 0 1 {name=ML7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3460 310 0 0 {name=l152 lab=QM}
C {lab_pin.sym} 3500 280 0 1 {name=l153 lab=CLKL}
C {sky130_fd_pr/pfet_01v8.sym} 3660 280 0 0 {name=ML8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 310 0 1 {name=l154 lab=QP}
C {sky130_fd_pr/nfet_01v8.sym} 3880 1010 0 0 {name=MBM1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 1010 0 0 {name=l155 lab=QM}
C {sky130_fd_pr/pfet_01v8.sym} 3880 280 0 0 {name=MBM2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 310 0 1 {name=l156 lab=QMI}
C {lab_pin.sym} 3860 280 0 0 {name=l157 lab=QM}
C {sky130_fd_pr/nfet_01v8.sym} 4320 1010 0 0 {name=MBM3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4300 1010 0 0 {name=l158 lab=QMI}
C {sky130_fd_pr/pfet_01v8.sym} 4320 280 0 0 {name=MBM4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 310 0 1 {name=l159 lab=QMB}
C {lab_pin.sym} 4300 280 0 0 {name=l160 lab=QMI}
C {sky130_fd_pr/nfet_01v8.sym} 4140 1010 0 1 {name=MBP1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4160 1010 0 1 {name=l161 lab=QP}
C {sky130_fd_pr/pfet_01v8.sym} 4140 280 0 1 {name=MBP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 310 0 0 {name=l162 lab=QPI}
C {lab_pin.sym} 4160 280 0 1 {name=l163 lab=QP}
C {sky130_fd_pr/nfet_01v8.sym} 4580 1010 0 1 {name=MBP3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4600 1010 0 1 {name=l164 lab=QPI}
C {sky130_fd_pr/pfet_01v8.sym} 4580 280 0 1 {name=MBP4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4560 310 0 0 {name=l165 lab=QPB}
C {lab_pin.sym} 4600 280 0 1 {name=l166 lab=QPI}
C {sky130_fd_pr/nfet_01v8.sym} 4760 650 0 0 {name=MS1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4740 650 0 0 {name=l167 lab=QMB}
C {lab_pin.sym} 4780 680 0 1 {name=l168 lab=NS1}
C {lab_pin.sym} 4780 650 0 1 {name=l169 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4760 1010 0 0 {name=MS2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4740 1010 0 0 {name=l170 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 4760 280 0 0 {name=MS3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 310 0 1 {name=l171 lab=OUT}
C {lab_pin.sym} 4740 280 0 0 {name=l172 lab=QMB}
C {sky130_fd_pr/pfet_01v8.sym} 5020 280 0 1 {name=MS4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5000 310 0 0 {name=l173 lab=OUT}
C {lab_pin.sym} 5040 280 0 1 {name=l174 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 5200 650 0 0 {name=MS5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5180 650 0 0 {name=l175 lab=QPB}
C {lab_pin.sym} 5220 680 0 1 {name=l176 lab=NS2}
C {lab_pin.sym} 5220 650 0 1 {name=l177 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1010 0 0 {name=MS6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5180 1010 0 0 {name=l178 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 5200 280 0 0 {name=MS7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 310 0 1 {name=l179 lab=QB}
C {lab_pin.sym} 5180 280 0 0 {name=l180 lab=QPB}
C {sky130_fd_pr/pfet_01v8.sym} 5460 280 0 1 {name=MS8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5440 310 0 0 {name=l181 lab=QB}
C {lab_pin.sym} 5480 280 0 1 {name=l182 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 5640 1010 0 0 {name=DUM_MN1_MN2 W=0.87 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5660 980 0 1 {name=l183 lab=VSSA}
C {lab_pin.sym} 5620 1010 0 0 {name=l184 lab=VSSA}
