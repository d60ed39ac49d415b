v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 860 0 1 {name=p2 lab=VSSA}
C {iopin.sym} 40 0 0 1 {name=p3 lab=PA}
C {iopin.sym} 40 40 0 1 {name=p4 lab=PB}
C {iopin.sym} 40 80 0 1 {name=p5 lab=MA}
C {iopin.sym} 40 120 0 1 {name=p6 lab=MB}
C {ipin.sym} 40 160 0 0 {name=p7 lab=AZ}
C {ipin.sym} 40 200 0 0 {name=p8 lab=CLK}
C {iopin.sym} 40 240 0 1 {name=p9 lab=IB}
C {iopin.sym} 4840 0 0 0 {name=p10 lab=OUT}
N 160 190 160 380 {}
N 160 440 160 500 {}
N 160 560 160 620 {}
N 380 190 380 380 {}
N 600 190 600 380 {}
N 600 440 600 500 {}
N 600 560 600 620 {}
N 820 190 820 380 {}
N 2360 190 2360 740 {}
N 1040 320 1040 380 {}
N 1040 440 1040 740 {}
N 1700 320 1700 380 {}
N 2800 190 2800 380 {}
N 2800 440 2800 500 {}
N 2800 560 2800 740 {}
N 3020 190 3020 380 {}
N 3020 440 3020 500 {}
N 3680 190 3680 380 {}
N 3680 440 3680 740 {}
N 4120 190 4120 380 {}
N 4120 440 4120 740 {}
N 3280 160 3420 160 {}
N 2360 800 2360 860 {}
N 1040 800 1040 860 {}
N 2580 800 2580 860 {}
N 1260 800 1260 860 {}
N 1700 800 1700 860 {}
N 2800 800 2800 860 {}
N 3680 800 3680 860 {}
N 4120 800 4120 860 {}
N 4560 800 4560 860 {}
N 40 860 1040 860 {}
N 1040 860 1260 860 {}
N 1260 860 1700 860 {}
N 1700 860 2360 860 {}
N 2360 860 2580 860 {}
N 2580 860 2800 860 {}
N 2800 860 3680 860 {}
N 3680 860 4120 860 {}
N 4120 860 4560 860 {}
N 2360 130 2360 -60 {}
N 1040 0 1040 -60 {}
N 1700 0 1700 -60 {}
N 2800 130 2800 -60 {}
N 3020 130 3020 -60 {}
N 3240 130 3240 -60 {}
N 3460 130 3460 -60 {}
N 3680 130 3680 -60 {}
N 3900 130 3900 -60 {}
N 4120 130 4120 -60 {}
N 4340 130 4340 -60 {}
N 40 -60 1040 -60 {}
N 1040 -60 1700 -60 {}
N 1700 -60 2360 -60 {}
N 2360 -60 2800 -60 {}
N 2800 -60 3020 -60 {}
N 3020 -60 3240 -60 {}
N 3240 -60 3460 -60 {}
N 3460 -60 3680 -60 {}
N 3680 -60 3900 -60 {}
N 3900 -60 4120 -60 {}
N 4120 -60 4340 -60 {}
N 2360 770 2360 800 {}
N 2360 160 2360 130 {}
N 1040 770 1040 800 {}
N 2580 770 2580 800 {}
N 2800 770 2800 800 {}
N 2800 160 2800 130 {}
N 3020 160 3020 130 {}
N 3240 160 3240 130 {}
N 3460 160 3460 130 {}
N 3680 770 3680 800 {}
N 3680 160 3680 130 {}
N 3900 160 3900 130 {}
N 4120 770 4120 800 {}
N 4120 160 4120 130 {}
N 4340 160 4340 130 {}
N 4560 770 4560 740 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 410 0 0 {name=SPA_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 0 {name=l1 lab=AZ}
C {lab_pin.sym} 160 440 0 1 {name=l2 lab=INP}
C {lab_pin.sym} 160 410 0 1 {name=l3 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 140 160 0 0 {name=SPA_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 190 0 1 {name=l4 lab=PA}
C {lab_pin.sym} 120 160 0 0 {name=l5 lab=AZB}
C {lab_pin.sym} 160 130 0 1 {name=l6 lab=INP}
C {lab_pin.sym} 160 160 0 1 {name=l7 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 410 0 1 {name=SPB_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 410 0 1 {name=l8 lab=AZB}
C {lab_pin.sym} 380 440 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 380 410 0 0 {name=l10 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 1 {name=SPB_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 420 160 0 1 {name=l12 lab=AZ}
C {lab_pin.sym} 380 130 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 380 160 0 0 {name=l14 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 580 410 0 0 {name=SMA_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 410 0 0 {name=l15 lab=AZ}
C {lab_pin.sym} 600 440 0 1 {name=l16 lab=INM}
C {lab_pin.sym} 600 410 0 1 {name=l17 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 580 160 0 0 {name=SMA_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 190 0 1 {name=l18 lab=MA}
C {lab_pin.sym} 560 160 0 0 {name=l19 lab=AZB}
C {lab_pin.sym} 600 130 0 1 {name=l20 lab=INM}
C {lab_pin.sym} 600 160 0 1 {name=l21 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 840 410 0 1 {name=SMB_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l22 lab=AZB}
C {lab_pin.sym} 820 440 0 0 {name=l23 lab=INM}
C {lab_pin.sym} 820 410 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 840 160 0 1 {name=SMB_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l25 lab=MB}
C {lab_pin.sym} 860 160 0 1 {name=l26 lab=AZ}
C {lab_pin.sym} 820 130 0 0 {name=l27 lab=INM}
C {lab_pin.sym} 820 160 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2340 770 0 0 {name=MI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 770 0 0 {name=l29 lab=AZ}
C {sky130_fd_pr/pfet_01v8.sym} 2340 160 0 0 {name=MI2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 190 0 1 {name=l30 lab=AZB}
C {lab_pin.sym} 2320 160 0 0 {name=l31 lab=AZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 530 0 0 {name=CAZ1 W=10.0 L=10.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 160 560 0 1 {name=l32 lab=GP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 530 0 0 {name=CAZ2 W=10.0 L=10.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 560 0 1 {name=l33 lab=GM}
C {sky130_fd_pr/nfet_01v8.sym} 1020 410 0 0 {name=MN1 W=0.87 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 410 0 0 {name=l34 lab=GP}
C {lab_pin.sym} 1040 440 0 1 {name=l35 lab=TP}
C {lab_pin.sym} 1040 410 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 410 0 0 {name=MN2 W=0.87 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 410 0 0 {name=l37 lab=GM}
C {lab_pin.sym} 1700 440 0 1 {name=l38 lab=TP}
C {lab_pin.sym} 1700 410 0 1 {name=l39 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 30 0 0 {name=RL1_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 90 0 0 {name=RL1_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 60 0 1 {name=l40 lab=RL1_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 150 0 0 {name=RL1_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 120 0 1 {name=l41 lab=RL1_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 210 0 0 {name=RL1_4 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 180 0 1 {name=l42 lab=RL1_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 270 0 0 {name=RL1_5 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 240 0 1 {name=l43 lab=RL1_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 270 2 1 {name=RL1_6 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 300 0 1 {name=l44 lab=RL1_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 210 2 1 {name=RL1_7 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 240 0 1 {name=l45 lab=RL1_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 150 2 1 {name=RL1_8 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 180 0 1 {name=l46 lab=RL1_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 90 2 1 {name=RL1_9 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 120 0 1 {name=l47 lab=RL1_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 30 2 1 {name=RL1_10 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 60 0 1 {name=l48 lab=RL1_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 30 0 0 {name=RL1_11 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 0 0 1 {name=l49 lab=RL1_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 90 0 0 {name=RL1_12 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 60 0 1 {name=l50 lab=RL1_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 150 0 0 {name=RL1_13 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 120 0 1 {name=l51 lab=RL1_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 210 0 0 {name=RL1_14 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 180 0 1 {name=l52 lab=RL1_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1240 270 0 0 {name=RL1_15 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1240 240 0 1 {name=l53 lab=RL1_n14}
C {lab_pin.sym} 1020 30 0 0 {name=l54 lab=VSSA}
C {lab_pin.sym} 1120 30 0 0 {name=l55 lab=VSSA}
C {lab_pin.sym} 1220 30 0 0 {name=l56 lab=VSSA}
N 1040 300 1140 300 {}
N 1140 0 1240 0 {}
N 1240 300 1240 320 {}
N 1240 320 1040 320 {}
N 1020 30 1020 90 {}
N 1020 90 1020 150 {}
N 1020 150 1020 210 {}
N 1020 210 1020 270 {}
N 1120 30 1120 90 {}
N 1120 90 1120 150 {}
N 1120 150 1120 210 {}
N 1120 210 1120 270 {}
N 1220 30 1220 90 {}
N 1220 90 1220 150 {}
N 1220 150 1220 210 {}
N 1220 210 1220 270 {}
C {lab_pin.sym} 1040 320 0 1 {name=l57 lab=OM}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 30 0 0 {name=RL2_1 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 90 0 0 {name=RL2_2 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 60 0 1 {name=l58 lab=RL2_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 150 0 0 {name=RL2_3 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 120 0 1 {name=l59 lab=RL2_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 210 0 0 {name=RL2_4 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 180 0 1 {name=l60 lab=RL2_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 270 0 0 {name=RL2_5 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1700 240 0 1 {name=l61 lab=RL2_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 270 2 1 {name=RL2_6 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 300 0 1 {name=l62 lab=RL2_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 210 2 1 {name=RL2_7 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 240 0 1 {name=l63 lab=RL2_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 150 2 1 {name=RL2_8 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 180 0 1 {name=l64 lab=RL2_n7}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 90 2 1 {name=RL2_9 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 120 0 1 {name=l65 lab=RL2_n8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 30 2 1 {name=RL2_10 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 60 0 1 {name=l66 lab=RL2_n9}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 30 0 0 {name=RL2_11 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 0 0 1 {name=l67 lab=RL2_n10}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 90 0 0 {name=RL2_12 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 60 0 1 {name=l68 lab=RL2_n11}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 150 0 0 {name=RL2_13 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 120 0 1 {name=l69 lab=RL2_n12}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 210 0 0 {name=RL2_14 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 180 0 1 {name=l70 lab=RL2_n13}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 270 0 0 {name=RL2_15 L=21.64 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1900 240 0 1 {name=l71 lab=RL2_n14}
C {lab_pin.sym} 1680 30 0 0 {name=l72 lab=VSSA}
C {lab_pin.sym} 1780 30 0 0 {name=l73 lab=VSSA}
C {lab_pin.sym} 1880 30 0 0 {name=l74 lab=VSSA}
N 1700 300 1800 300 {}
N 1800 0 1900 0 {}
N 1900 300 1900 320 {}
N 1900 320 1700 320 {}
N 1680 30 1680 90 {}
N 1680 90 1680 150 {}
N 1680 150 1680 210 {}
N 1680 210 1680 270 {}
N 1780 30 1780 90 {}
N 1780 90 1780 150 {}
N 1780 150 1780 210 {}
N 1780 210 1780 270 {}
N 1880 30 1880 90 {}
N 1880 90 1880 150 {}
N 1880 150 1880 210 {}
N 1880 210 1880 270 {}
C {lab_pin.sym} 1700 320 0 1 {name=l75 lab=OP}
C {sky130_fd_pr/nfet_01v8.sym} 1020 770 0 0 {name=MN5 W=0.42 L=2.0 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l76 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 2560 770 0 0 {name=MN6 W=0.42 L=2.0 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 740 0 1 {name=l77 lab=IB}
C {lab_pin.sym} 2540 770 0 0 {name=l78 lab=IB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 770 0 0 {name=CL1 W=3.16 L=3.16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1260 740 0 1 {name=l79 lab=OM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 770 0 0 {name=CL2 W=3.16 L=3.16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 740 0 1 {name=l80 lab=OP}
C {sky130_fd_pr/nfet_01v8.sym} 140 650 0 0 {name=SAZ1 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 650 0 0 {name=l81 lab=AZ}
C {lab_pin.sym} 160 680 0 1 {name=l82 lab=OM}
C {lab_pin.sym} 160 650 0 1 {name=l83 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 580 650 0 0 {name=SAZ2 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 650 0 0 {name=l84 lab=AZ}
C {lab_pin.sym} 600 680 0 1 {name=l85 lab=OP}
C {lab_pin.sym} 600 650 0 1 {name=l86 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2780 770 0 0 {name=ML9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 770 0 0 {name=l87 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 2780 530 0 0 {name=ML1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 530 0 0 {name=l88 lab=OM}
C {lab_pin.sym} 2800 560 0 1 {name=l89 lab=TL}
C {lab_pin.sym} 2800 530 0 1 {name=l90 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3040 530 0 1 {name=ML2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 530 0 1 {name=l91 lab=OP}
C {lab_pin.sym} 3020 560 0 0 {name=l92 lab=TL}
C {lab_pin.sym} 3020 530 0 0 {name=l93 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2780 410 0 0 {name=ML3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2760 410 0 0 {name=l94 lab=QP}
C {lab_pin.sym} 2800 440 0 1 {name=l95 lab=XM}
C {lab_pin.sym} 2800 410 0 1 {name=l96 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3040 410 0 1 {name=ML4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 410 0 1 {name=l97 lab=QM}
C {lab_pin.sym} 3020 440 0 0 {name=l98 lab=XP}
C {lab_pin.sym} 3020 410 0 0 {name=l99 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2780 160 0 0 {name=ML5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 190 0 1 {name=l100 lab=QM}
C {lab_pin.sym} 2760 160 0 0 {name=l101 lab=QP}
C {sky130_fd_pr/pfet_01v8.sym} 3040 160 0 1 {name=ML6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 190 0 0 {name=l102 lab=QP}
C {lab_pin.sym} 3060 160 0 1 {name=l103 lab=QM}
C {sky130_fd_pr/pfet_01v8.sym} 3260 160 0 1 {name=ML7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 190 0 0 {name=l104 lab=QM}
C {lab_pin.sym} 3280 160 0 1 {name=l105 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 3440 160 0 0 {name=ML8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3460 190 0 1 {name=l106 lab=QP}
C {sky130_fd_pr/nfet_01v8.sym} 3660 410 0 0 {name=MS1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3640 410 0 0 {name=l107 lab=QM}
C {lab_pin.sym} 3680 440 0 1 {name=l108 lab=NS1}
C {lab_pin.sym} 3680 410 0 1 {name=l109 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 3660 770 0 0 {name=MS2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3640 770 0 0 {name=l110 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 3660 160 0 0 {name=MS3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 190 0 1 {name=l111 lab=OUT}
C {lab_pin.sym} 3640 160 0 0 {name=l112 lab=QM}
C {sky130_fd_pr/pfet_01v8.sym} 3920 160 0 1 {name=MS4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 190 0 0 {name=l113 lab=OUT}
C {lab_pin.sym} 3940 160 0 1 {name=l114 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 4100 410 0 0 {name=MS5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 410 0 0 {name=l115 lab=QP}
C {lab_pin.sym} 4120 440 0 1 {name=l116 lab=NS2}
C {lab_pin.sym} 4120 410 0 1 {name=l117 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4100 770 0 0 {name=MS6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 770 0 0 {name=l118 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 4100 160 0 0 {name=MS7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 190 0 1 {name=l119 lab=QB}
C {lab_pin.sym} 4080 160 0 0 {name=l120 lab=QP}
C {sky130_fd_pr/pfet_01v8.sym} 4360 160 0 1 {name=MS8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 190 0 0 {name=l121 lab=QB}
C {lab_pin.sym} 4380 160 0 1 {name=l122 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 4540 770 0 0 {name=DUM_MN1_MN2 W=0.87 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4560 740 0 1 {name=l123 lab=VSSA}
C {lab_pin.sym} 4520 770 0 0 {name=l124 lab=VSSA}
