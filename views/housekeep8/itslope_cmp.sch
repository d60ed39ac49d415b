v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 1040 0 1 {name=p2 lab=VSSA}
C {iopin.sym} 4620 0 0 0 {name=p3 lab=PA}
C {iopin.sym} 4620 40 0 0 {name=p4 lab=PB}
C {iopin.sym} 4620 80 0 0 {name=p5 lab=MA}
C {iopin.sym} 4620 120 0 0 {name=p6 lab=MB}
C {ipin.sym} -60 0 0 0 {name=p7 lab=AZ}
C {ipin.sym} -60 40 0 0 {name=p8 lab=CLK}
C {iopin.sym} -60 80 0 1 {name=p9 lab=IB}
C {iopin.sym} 4620 160 0 0 {name=p10 lab=OUT}
N 160 280 160 560 {}
N 160 620 160 680 {}
N 380 280 380 560 {}
N 600 280 600 560 {}
N 600 620 600 680 {}
N 820 280 820 560 {}
N 1920 280 1920 920 {}
N 1040 500 1040 560 {}
N 1040 620 1040 920 {}
N 1480 500 1480 560 {}
N 1260 620 1260 680 {}
N 1260 740 1260 920 {}
N 1700 620 1700 680 {}
N 2140 280 2140 920 {}
N 2580 280 2580 560 {}
N 2580 620 2580 680 {}
N 2580 740 2580 920 {}
N 2800 280 2800 560 {}
N 2800 620 2800 680 {}
N 3460 280 3460 560 {}
N 3460 620 3460 920 {}
N 3900 280 3900 560 {}
N 3900 620 3900 920 {}
N 3060 250 3200 250 {}
N 1920 980 1920 1040 {}
N 1040 980 1040 1040 {}
N 2360 980 2360 1040 {}
N 1260 980 1260 1040 {}
N 1480 980 1480 1040 {}
N 2140 980 2140 1040 {}
N 2580 980 2580 1040 {}
N 3460 980 3460 1040 {}
N 3900 980 3900 1040 {}
N 4340 980 4340 1040 {}
N 40 1040 1040 1040 {}
N 1040 1040 1260 1040 {}
N 1260 1040 1480 1040 {}
N 1480 1040 1920 1040 {}
N 1920 1040 2140 1040 {}
N 2140 1040 2360 1040 {}
N 2360 1040 2580 1040 {}
N 2580 1040 3460 1040 {}
N 3460 1040 3900 1040 {}
N 3900 1040 4340 1040 {}
N 1920 220 1920 -60 {}
N 1040 0 1040 -60 {}
N 1480 0 1480 -60 {}
N 2140 220 2140 -60 {}
N 2580 220 2580 -60 {}
N 2800 220 2800 -60 {}
N 3020 220 3020 -60 {}
N 3240 220 3240 -60 {}
N 3460 220 3460 -60 {}
N 3680 220 3680 -60 {}
N 3900 220 3900 -60 {}
N 4120 220 4120 -60 {}
N 40 -60 1040 -60 {}
N 1040 -60 1480 -60 {}
N 1480 -60 1920 -60 {}
N 1920 -60 2140 -60 {}
N 2140 -60 2580 -60 {}
N 2580 -60 2800 -60 {}
N 2800 -60 3020 -60 {}
N 3020 -60 3240 -60 {}
N 3240 -60 3460 -60 {}
N 3460 -60 3680 -60 {}
N 3680 -60 3900 -60 {}
N 3900 -60 4120 -60 {}
N 1920 950 1920 980 {}
N 1920 250 1920 220 {}
N 1040 950 1040 980 {}
N 2360 950 2360 980 {}
N 2140 950 2140 980 {}
N 2140 250 2140 220 {}
N 2580 950 2580 980 {}
N 2580 250 2580 220 {}
N 2800 250 2800 220 {}
N 3020 250 3020 220 {}
N 3240 250 3240 220 {}
N 3460 950 3460 980 {}
N 3460 250 3460 220 {}
N 3680 250 3680 220 {}
N 3900 950 3900 980 {}
N 3900 250 3900 220 {}
N 4120 250 4120 220 {}
N 4340 950 4340 920 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 590 0 0 {name=SPA_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 590 0 0 {name=l1 lab=AZ}
C {lab_pin.sym} 160 620 0 1 {name=l2 lab=INP}
C {lab_pin.sym} 160 590 0 1 {name=l3 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 140 250 0 0 {name=SPA_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 280 0 1 {name=l4 lab=PA}
C {lab_pin.sym} 120 250 0 0 {name=l5 lab=AZB}
C {lab_pin.sym} 160 220 0 1 {name=l6 lab=INP}
C {lab_pin.sym} 160 250 0 1 {name=l7 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 590 0 1 {name=SPB_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 590 0 1 {name=l8 lab=AZB}
C {lab_pin.sym} 380 620 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 380 590 0 0 {name=l10 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 1 {name=SPB_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 280 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 420 250 0 1 {name=l12 lab=AZ}
C {lab_pin.sym} 380 220 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 380 250 0 0 {name=l14 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 580 590 0 0 {name=SMA_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 590 0 0 {name=l15 lab=AZ}
C {lab_pin.sym} 600 620 0 1 {name=l16 lab=INM}
C {lab_pin.sym} 600 590 0 1 {name=l17 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 580 250 0 0 {name=SMA_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 280 0 1 {name=l18 lab=MA}
C {lab_pin.sym} 560 250 0 0 {name=l19 lab=AZB}
C {lab_pin.sym} 600 220 0 1 {name=l20 lab=INM}
C {lab_pin.sym} 600 250 0 1 {name=l21 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 840 590 0 1 {name=SMB_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 590 0 1 {name=l22 lab=AZB}
C {lab_pin.sym} 820 620 0 0 {name=l23 lab=INM}
C {lab_pin.sym} 820 590 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 840 250 0 1 {name=SMB_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 280 0 0 {name=l25 lab=MB}
C {lab_pin.sym} 860 250 0 1 {name=l26 lab=AZ}
C {lab_pin.sym} 820 220 0 0 {name=l27 lab=INM}
C {lab_pin.sym} 820 250 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1900 950 0 0 {name=MI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 950 0 0 {name=l29 lab=AZ}
C {sky130_fd_pr/pfet_01v8.sym} 1900 250 0 0 {name=MI2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 280 0 1 {name=l30 lab=AZB}
C {lab_pin.sym} 1880 250 0 0 {name=l31 lab=AZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 710 0 0 {name=CAZ1 W=10.0 L=10.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 160 740 0 1 {name=l32 lab=GP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 710 0 0 {name=CAZ2 W=10.0 L=10.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 740 0 1 {name=l33 lab=GM}
C {sky130_fd_pr/nfet_01v8.sym} 1020 590 0 0 {name=MN1 W=0.87 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 590 0 0 {name=l34 lab=GP}
C {lab_pin.sym} 1040 620 0 1 {name=l35 lab=TP}
C {lab_pin.sym} 1040 590 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1460 590 0 0 {name=MN2 W=0.87 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 590 0 0 {name=l37 lab=GM}
C {lab_pin.sym} 1480 620 0 1 {name=l38 lab=TP}
C {lab_pin.sym} 1480 590 0 1 {name=l39 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 30 0 0 {name=RL1_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 90 0 0 {name=RL1_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 60 0 1 {name=l40 lab=RL1_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 150 0 0 {name=RL1_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 120 0 1 {name=l41 lab=RL1_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 210 0 0 {name=RL1_4 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 180 0 1 {name=l42 lab=RL1_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 270 0 0 {name=RL1_5 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 240 0 1 {name=l43 lab=RL1_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 330 0 0 {name=RL1_6 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 300 0 1 {name=l44 lab=RL1_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 390 0 0 {name=RL1_7 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 360 0 1 {name=l45 lab=RL1_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 450 0 0 {name=RL1_8 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 420 0 1 {name=l46 lab=RL1_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 450 2 1 {name=RL1_9 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 480 0 1 {name=l47 lab=RL1_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 390 2 1 {name=RL1_10 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 420 0 1 {name=l48 lab=RL1_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 330 2 1 {name=RL1_11 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 360 0 1 {name=l49 lab=RL1_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 270 2 1 {name=RL1_12 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 300 0 1 {name=l50 lab=RL1_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 210 2 1 {name=RL1_13 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 240 0 1 {name=l51 lab=RL1_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 150 2 1 {name=RL1_14 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 180 0 1 {name=l52 lab=RL1_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 90 2 1 {name=RL1_15 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 120 0 1 {name=l53 lab=RL1_n14}
C {lab_pin.sym} 1020 30 0 0 {name=l54 lab=VSSA}
C {lab_pin.sym} 1120 90 0 0 {name=l55 lab=VSSA}
N 1040 480 1140 480 {}
N 1140 60 1180 60 {}
N 1180 60 1180 500 {}
N 1180 500 1040 500 {}
N 1020 30 1020 90 {}
N 1020 90 1020 150 {}
N 1020 150 1020 210 {}
N 1020 210 1020 270 {}
N 1020 270 1020 330 {}
N 1020 330 1020 390 {}
N 1020 390 1020 450 {}
N 1120 90 1120 150 {}
N 1120 150 1120 210 {}
N 1120 210 1120 270 {}
N 1120 270 1120 330 {}
N 1120 330 1120 390 {}
N 1120 390 1120 450 {}
C {lab_pin.sym} 1040 500 0 1 {name=l56 lab=OM}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 30 0 0 {name=RL2_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 90 0 0 {name=RL2_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 60 0 1 {name=l57 lab=RL2_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 150 0 0 {name=RL2_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 120 0 1 {name=l58 lab=RL2_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 210 0 0 {name=RL2_4 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 180 0 1 {name=l59 lab=RL2_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 270 0 0 {name=RL2_5 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 240 0 1 {name=l60 lab=RL2_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 330 0 0 {name=RL2_6 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 300 0 1 {name=l61 lab=RL2_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 390 0 0 {name=RL2_7 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 360 0 1 {name=l62 lab=RL2_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 450 0 0 {name=RL2_8 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 420 0 1 {name=l63 lab=RL2_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 450 2 1 {name=RL2_9 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 480 0 1 {name=l64 lab=RL2_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 390 2 1 {name=RL2_10 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 420 0 1 {name=l65 lab=RL2_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 330 2 1 {name=RL2_11 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 360 0 1 {name=l66 lab=RL2_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 270 2 1 {name=RL2_12 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 1 {name=l67 lab=RL2_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 210 2 1 {name=RL2_13 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 240 0 1 {name=l68 lab=RL2_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 150 2 1 {name=RL2_14 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 180 0 1 {name=l69 lab=RL2_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 90 2 1 {name=RL2_15 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 120 0 1 {name=l70 lab=RL2_n14}
C {lab_pin.sym} 1460 30 0 0 {name=l71 lab=VSSA}
C {lab_pin.sym} 1560 90 0 0 {name=l72 lab=VSSA}
N 1480 480 1580 480 {}
N 1580 60 1620 60 {}
N 1620 60 1620 500 {}
N 1620 500 1480 500 {}
N 1460 30 1460 90 {}
N 1460 90 1460 150 {}
N 1460 150 1460 210 {}
N 1460 210 1460 270 {}
N 1460 270 1460 330 {}
N 1460 330 1460 390 {}
N 1460 390 1460 450 {}
N 1560 90 1560 150 {}
N 1560 150 1560 210 {}
N 1560 210 1560 270 {}
N 1560 270 1560 330 {}
N 1560 330 1560 390 {}
N 1560 390 1560 450 {}
C {lab_pin.sym} 1480 500 0 1 {name=l73 lab=OP}
C {sky130_fd_pr/nfet_01v8.sym} 1020 950 0 0 {name=MN5 W=0.42 L=2.0 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 950 0 0 {name=l74 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 2340 950 0 0 {name=MN6 W=0.42 L=2.0 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 920 0 1 {name=l75 lab=IB}
C {lab_pin.sym} 2320 950 0 0 {name=l76 lab=IB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 950 0 0 {name=CL1 W=3.16 L=3.16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 950 0 0 {name=CL2 W=3.16 L=3.16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 920 0 1 {name=l77 lab=OP}
C {sky130_fd_pr/nfet_01v8.sym} 1240 710 0 0 {name=SAZ1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 710 0 0 {name=l78 lab=AZ}
C {lab_pin.sym} 1260 740 0 1 {name=l79 lab=OM}
C {lab_pin.sym} 1260 710 0 1 {name=l80 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 710 0 0 {name=SAZ2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 710 0 0 {name=l81 lab=AZ}
C {lab_pin.sym} 1700 740 0 1 {name=l82 lab=OP}
C {lab_pin.sym} 1700 710 0 1 {name=l83 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1240 590 0 0 {name=SAZP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 620 0 1 {name=l84 lab=GP}
C {lab_pin.sym} 1220 590 0 0 {name=l85 lab=AZB}
C {lab_pin.sym} 1260 560 0 1 {name=l86 lab=OM}
C {lab_pin.sym} 1260 590 0 1 {name=l87 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1680 590 0 0 {name=SAZP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 620 0 1 {name=l88 lab=GM}
C {lab_pin.sym} 1660 590 0 0 {name=l89 lab=AZB}
C {lab_pin.sym} 1700 560 0 1 {name=l90 lab=OP}
C {lab_pin.sym} 1700 590 0 1 {name=l91 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2160 950 0 1 {name=MC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 950 0 1 {name=l92 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 2160 250 0 1 {name=MC2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 280 0 0 {name=l93 lab=CLKL}
C {lab_pin.sym} 2180 250 0 1 {name=l94 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 2560 950 0 0 {name=ML9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 950 0 0 {name=l95 lab=CLKL}
C {sky130_fd_pr/nfet_01v8.sym} 2560 710 0 0 {name=ML1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 710 0 0 {name=l96 lab=OM}
C {lab_pin.sym} 2580 740 0 1 {name=l97 lab=TL}
C {lab_pin.sym} 2580 710 0 1 {name=l98 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2820 710 0 1 {name=ML2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 710 0 1 {name=l99 lab=OP}
C {lab_pin.sym} 2800 740 0 0 {name=l100 lab=TL}
C {lab_pin.sym} 2800 710 0 0 {name=l101 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2560 590 0 0 {name=ML3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 590 0 0 {name=l102 lab=QP}
C {lab_pin.sym} 2580 620 0 1 {name=l103 lab=XM}
C {lab_pin.sym} 2580 590 0 1 {name=l104 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2820 590 0 1 {name=ML4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 590 0 1 {name=l105 lab=QM}
C {lab_pin.sym} 2800 620 0 0 {name=l106 lab=XP}
C {lab_pin.sym} 2800 590 0 0 {name=l107 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2560 250 0 0 {name=ML5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 280 0 1 {name=l108 lab=QM}
C {lab_pin.sym} 2540 250 0 0 {name=l109 lab=QP}
C {sky130_fd_pr/pfet_01v8.sym} 2820 250 0 1 {name=ML6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 280 0 0 {name=l110 lab=QP}
C {lab_pin.sym} 2840 250 0 1 {name=l111 lab=QM}
C {sky130_fd_pr/pfet_01v8.sym} 3040 250 0 1 {name=ML7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 280 0 0 {name=l112 lab=QM}
C {lab_pin.sym} 3060 250 0 1 {name=l113 lab=CLKL}
C {sky130_fd_pr/pfet_01v8.sym} 3220 250 0 0 {name=ML8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 280 0 1 {name=l114 lab=QP}
C {sky130_fd_pr/nfet_01v8.sym} 3440 590 0 0 {name=MS1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 590 0 0 {name=l115 lab=QM}
C {lab_pin.sym} 3460 620 0 1 {name=l116 lab=NS1}
C {lab_pin.sym} 3460 590 0 1 {name=l117 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3440 950 0 0 {name=MS2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 950 0 0 {name=l118 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 3440 250 0 0 {name=MS3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3460 280 0 1 {name=l119 lab=OUT}
C {lab_pin.sym} 3420 250 0 0 {name=l120 lab=QM}
C {sky130_fd_pr/pfet_01v8.sym} 3700 250 0 1 {name=MS4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 280 0 0 {name=l121 lab=OUT}
C {lab_pin.sym} 3720 250 0 1 {name=l122 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 3880 590 0 0 {name=MS5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 590 0 0 {name=l123 lab=QP}
C {lab_pin.sym} 3900 620 0 1 {name=l124 lab=NS2}
C {lab_pin.sym} 3900 590 0 1 {name=l125 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3880 950 0 0 {name=MS6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 950 0 0 {name=l126 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 3880 250 0 0 {name=MS7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 280 0 1 {name=l127 lab=QB}
C {lab_pin.sym} 3860 250 0 0 {name=l128 lab=QP}
C {sky130_fd_pr/pfet_01v8.sym} 4140 250 0 1 {name=MS8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 280 0 0 {name=l129 lab=QB}
C {lab_pin.sym} 4160 250 0 1 {name=l130 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 4320 950 0 0 {name=DUM_MN1_MN2 W=0.87 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 920 0 1 {name=l131 lab=VSSA}
C {lab_pin.sym} 4300 950 0 0 {name=l132 lab=VSSA}
