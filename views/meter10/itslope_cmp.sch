v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 740 0 1 {name=p2 lab=VSSA}
C {iopin.sym} 40 0 0 1 {name=p3 lab=PA}
C {iopin.sym} 40 40 0 1 {name=p4 lab=PB}
C {iopin.sym} 40 80 0 1 {name=p5 lab=MA}
C {iopin.sym} 40 120 0 1 {name=p6 lab=MB}
C {ipin.sym} 40 160 0 0 {name=p7 lab=AZ}
C {ipin.sym} 40 200 0 0 {name=p8 lab=CLK}
C {iopin.sym} 40 240 0 1 {name=p9 lab=IB}
C {iopin.sym} 4400 0 0 0 {name=p10 lab=OUT}
N 160 130 160 260 {}
N 160 320 160 380 {}
N 160 440 160 500 {}
N 380 130 380 260 {}
N 600 130 600 260 {}
N 600 320 600 380 {}
N 600 440 600 500 {}
N 820 130 820 260 {}
N 1920 130 1920 620 {}
N 1040 200 1040 260 {}
N 1040 320 1040 620 {}
N 1480 200 1480 260 {}
N 2360 130 2360 260 {}
N 2360 320 2360 380 {}
N 2360 440 2360 620 {}
N 2580 130 2580 260 {}
N 2580 320 2580 380 {}
N 3240 130 3240 260 {}
N 3240 320 3240 620 {}
N 3680 130 3680 260 {}
N 3680 320 3680 620 {}
N 2840 100 2980 100 {}
N 1920 680 1920 740 {}
N 1040 680 1040 740 {}
N 2140 680 2140 740 {}
N 1260 680 1260 740 {}
N 1480 680 1480 740 {}
N 2360 680 2360 740 {}
N 3240 680 3240 740 {}
N 3680 680 3680 740 {}
N 4120 680 4120 740 {}
N 40 740 1040 740 {}
N 1040 740 1260 740 {}
N 1260 740 1480 740 {}
N 1480 740 1920 740 {}
N 1920 740 2140 740 {}
N 2140 740 2360 740 {}
N 2360 740 3240 740 {}
N 3240 740 3680 740 {}
N 3680 740 4120 740 {}
N 1920 70 1920 -60 {}
N 1040 0 1040 -60 {}
N 1480 0 1480 -60 {}
N 2360 70 2360 -60 {}
N 2580 70 2580 -60 {}
N 2800 70 2800 -60 {}
N 3020 70 3020 -60 {}
N 3240 70 3240 -60 {}
N 3460 70 3460 -60 {}
N 3680 70 3680 -60 {}
N 3900 70 3900 -60 {}
N 40 -60 1040 -60 {}
N 1040 -60 1480 -60 {}
N 1480 -60 1920 -60 {}
N 1920 -60 2360 -60 {}
N 2360 -60 2580 -60 {}
N 2580 -60 2800 -60 {}
N 2800 -60 3020 -60 {}
N 3020 -60 3240 -60 {}
N 3240 -60 3460 -60 {}
N 3460 -60 3680 -60 {}
N 3680 -60 3900 -60 {}
N 1920 650 1920 680 {}
N 1920 100 1920 70 {}
N 1040 650 1040 680 {}
N 2140 650 2140 680 {}
N 2360 650 2360 680 {}
N 2360 100 2360 70 {}
N 2580 100 2580 70 {}
N 2800 100 2800 70 {}
N 3020 100 3020 70 {}
N 3240 650 3240 680 {}
N 3240 100 3240 70 {}
N 3460 100 3460 70 {}
N 3680 650 3680 680 {}
N 3680 100 3680 70 {}
N 3900 100 3900 70 {}
N 4120 650 4120 620 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 290 0 0 {name=SPA_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l1 lab=AZ}
C {lab_pin.sym} 160 320 0 1 {name=l2 lab=INP}
C {lab_pin.sym} 160 290 0 1 {name=l3 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 140 100 0 0 {name=SPA_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 130 0 1 {name=l4 lab=PA}
C {lab_pin.sym} 120 100 0 0 {name=l5 lab=AZB}
C {lab_pin.sym} 160 70 0 1 {name=l6 lab=INP}
C {lab_pin.sym} 160 100 0 1 {name=l7 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 290 0 1 {name=SPB_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l8 lab=AZB}
C {lab_pin.sym} 380 320 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 380 290 0 0 {name=l10 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 1 {name=SPB_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 130 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 420 100 0 1 {name=l12 lab=AZ}
C {lab_pin.sym} 380 70 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 580 290 0 0 {name=SMA_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 290 0 0 {name=l15 lab=AZ}
C {lab_pin.sym} 600 320 0 1 {name=l16 lab=INM}
C {lab_pin.sym} 600 290 0 1 {name=l17 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 580 100 0 0 {name=SMA_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 130 0 1 {name=l18 lab=MA}
C {lab_pin.sym} 560 100 0 0 {name=l19 lab=AZB}
C {lab_pin.sym} 600 70 0 1 {name=l20 lab=INM}
C {lab_pin.sym} 600 100 0 1 {name=l21 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 840 290 0 1 {name=SMB_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l22 lab=AZB}
C {lab_pin.sym} 820 320 0 0 {name=l23 lab=INM}
C {lab_pin.sym} 820 290 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 840 100 0 1 {name=SMB_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l25 lab=MB}
C {lab_pin.sym} 860 100 0 1 {name=l26 lab=AZ}
C {lab_pin.sym} 820 70 0 0 {name=l27 lab=INM}
C {lab_pin.sym} 820 100 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1900 650 0 0 {name=MI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 650 0 0 {name=l29 lab=AZ}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MI2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 130 0 1 {name=l30 lab=AZB}
C {lab_pin.sym} 1880 100 0 0 {name=l31 lab=AZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 410 0 0 {name=CAZ1 W=29.24 L=29.24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 160 440 0 1 {name=l32 lab=GP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 410 0 0 {name=CAZ2 W=29.24 L=29.24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 440 0 1 {name=l33 lab=GM}
C {sky130_fd_pr/nfet_01v8.sym} 1020 290 0 0 {name=MN1 W=10.32 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 290 0 0 {name=l34 lab=GP}
C {lab_pin.sym} 1040 320 0 1 {name=l35 lab=TP}
C {lab_pin.sym} 1040 290 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1460 290 0 0 {name=MN2 W=10.32 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 290 0 0 {name=l37 lab=GM}
C {lab_pin.sym} 1480 320 0 1 {name=l38 lab=TP}
C {lab_pin.sym} 1480 290 0 1 {name=l39 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 30 0 0 {name=RL1_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 90 0 0 {name=RL1_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 60 0 1 {name=l40 lab=RL1_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 150 0 0 {name=RL1_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 120 0 1 {name=l41 lab=RL1_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 150 2 1 {name=RL1_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 180 0 1 {name=l42 lab=RL1_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 90 2 1 {name=RL1_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 120 0 1 {name=l43 lab=RL1_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 30 2 1 {name=RL1_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 60 0 1 {name=l44 lab=RL1_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 30 0 0 {name=RL1_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 0 0 1 {name=l45 lab=RL1_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 90 0 0 {name=RL1_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 60 0 1 {name=l46 lab=RL1_n7}
C {lab_pin.sym} 1020 30 0 0 {name=l47 lab=VSSA}
C {lab_pin.sym} 1120 30 0 0 {name=l48 lab=VSSA}
C {lab_pin.sym} 1220 30 0 0 {name=l49 lab=VSSA}
N 1040 180 1140 180 {}
N 1140 0 1240 0 {}
N 1240 120 1240 200 {}
N 1240 200 1040 200 {}
N 1020 30 1020 90 {}
N 1020 90 1020 150 {}
N 1120 30 1120 90 {}
N 1120 90 1120 150 {}
N 1220 30 1220 90 {}
C {lab_pin.sym} 1040 200 0 1 {name=l50 lab=OM}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 30 0 0 {name=RL2_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 90 0 0 {name=RL2_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 60 0 1 {name=l51 lab=RL2_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 150 0 0 {name=RL2_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 120 0 1 {name=l52 lab=RL2_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 150 2 1 {name=RL2_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 180 0 1 {name=l53 lab=RL2_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 90 2 1 {name=RL2_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 120 0 1 {name=l54 lab=RL2_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 30 2 1 {name=RL2_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1580 60 0 1 {name=l55 lab=RL2_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 30 0 0 {name=RL2_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 0 0 1 {name=l56 lab=RL2_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1680 90 0 0 {name=RL2_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1680 60 0 1 {name=l57 lab=RL2_n7}
C {lab_pin.sym} 1460 30 0 0 {name=l58 lab=VSSA}
C {lab_pin.sym} 1560 30 0 0 {name=l59 lab=VSSA}
C {lab_pin.sym} 1660 30 0 0 {name=l60 lab=VSSA}
N 1480 180 1580 180 {}
N 1580 0 1680 0 {}
N 1680 120 1680 200 {}
N 1680 200 1480 200 {}
N 1460 30 1460 90 {}
N 1460 90 1460 150 {}
N 1560 30 1560 90 {}
N 1560 90 1560 150 {}
N 1660 30 1660 90 {}
C {lab_pin.sym} 1480 200 0 1 {name=l61 lab=OP}
C {sky130_fd_pr/nfet_01v8.sym} 1020 650 0 0 {name=MN5 W=0.42 L=2.0 nf=1 mult=17 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 650 0 0 {name=l62 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 2120 650 0 0 {name=MN6 W=0.42 L=2.0 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 620 0 1 {name=l63 lab=IB}
C {lab_pin.sym} 2100 650 0 0 {name=l64 lab=IB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 650 0 0 {name=CL1 W=10.9 L=10.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1260 620 0 1 {name=l65 lab=OM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 650 0 0 {name=CL2 W=10.9 L=10.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 620 0 1 {name=l66 lab=OP}
C {sky130_fd_pr/nfet_01v8.sym} 140 530 0 0 {name=SAZ1 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 530 0 0 {name=l67 lab=AZ}
C {lab_pin.sym} 160 560 0 1 {name=l68 lab=OM}
C {lab_pin.sym} 160 530 0 1 {name=l69 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 580 530 0 0 {name=SAZ2 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 530 0 0 {name=l70 lab=AZ}
C {lab_pin.sym} 600 560 0 1 {name=l71 lab=OP}
C {lab_pin.sym} 600 530 0 1 {name=l72 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2340 650 0 0 {name=ML9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 650 0 0 {name=l73 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 2340 410 0 0 {name=ML1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 410 0 0 {name=l74 lab=OM}
C {lab_pin.sym} 2360 440 0 1 {name=l75 lab=TL}
C {lab_pin.sym} 2360 410 0 1 {name=l76 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2600 410 0 1 {name=ML2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 410 0 1 {name=l77 lab=OP}
C {lab_pin.sym} 2580 440 0 0 {name=l78 lab=TL}
C {lab_pin.sym} 2580 410 0 0 {name=l79 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2340 290 0 0 {name=ML3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 290 0 0 {name=l80 lab=QP}
C {lab_pin.sym} 2360 320 0 1 {name=l81 lab=XM}
C {lab_pin.sym} 2360 290 0 1 {name=l82 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2600 290 0 1 {name=ML4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 290 0 1 {name=l83 lab=QM}
C {lab_pin.sym} 2580 320 0 0 {name=l84 lab=XP}
C {lab_pin.sym} 2580 290 0 0 {name=l85 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2340 100 0 0 {name=ML5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 130 0 1 {name=l86 lab=QM}
C {lab_pin.sym} 2320 100 0 0 {name=l87 lab=QP}
C {sky130_fd_pr/pfet_01v8.sym} 2600 100 0 1 {name=ML6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 130 0 0 {name=l88 lab=QP}
C {lab_pin.sym} 2620 100 0 1 {name=l89 lab=QM}
C {sky130_fd_pr/pfet_01v8.sym} 2820 100 0 1 {name=ML7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 130 0 0 {name=l90 lab=QM}
C {lab_pin.sym} 2840 100 0 1 {name=l91 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=ML8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 130 0 1 {name=l92 lab=QP}
C {sky130_fd_pr/nfet_01v8.sym} 3220 290 0 0 {name=MS1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3200 290 0 0 {name=l93 lab=QM}
C {lab_pin.sym} 3240 320 0 1 {name=l94 lab=NS1}
C {lab_pin.sym} 3240 290 0 1 {name=l95 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3220 650 0 0 {name=MS2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3200 650 0 0 {name=l96 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 3220 100 0 0 {name=MS3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 130 0 1 {name=l97 lab=OUT}
C {lab_pin.sym} 3200 100 0 0 {name=l98 lab=QM}
C {sky130_fd_pr/pfet_01v8.sym} 3480 100 0 1 {name=MS4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3460 130 0 0 {name=l99 lab=OUT}
C {lab_pin.sym} 3500 100 0 1 {name=l100 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 3660 290 0 0 {name=MS5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3640 290 0 0 {name=l101 lab=QP}
C {lab_pin.sym} 3680 320 0 1 {name=l102 lab=NS2}
C {lab_pin.sym} 3680 290 0 1 {name=l103 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3660 650 0 0 {name=MS6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3640 650 0 0 {name=l104 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 3660 100 0 0 {name=MS7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 130 0 1 {name=l105 lab=QB}
C {lab_pin.sym} 3640 100 0 0 {name=l106 lab=QP}
C {sky130_fd_pr/pfet_01v8.sym} 3920 100 0 1 {name=MS8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 130 0 0 {name=l107 lab=QB}
C {lab_pin.sym} 3940 100 0 1 {name=l108 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 4100 650 0 0 {name=DUM_MN1_MN2 W=10.32 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 620 0 1 {name=l109 lab=VSSA}
C {lab_pin.sym} 4080 650 0 0 {name=l110 lab=VSSA}
