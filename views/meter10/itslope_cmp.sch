v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 1020 0 1 {name=p2 lab=VSSA}
C {iopin.sym} 5500 0 0 0 {name=p3 lab=PA}
C {iopin.sym} 5500 40 0 0 {name=p4 lab=PB}
C {iopin.sym} 5500 80 0 0 {name=p5 lab=MA}
C {iopin.sym} 5500 120 0 0 {name=p6 lab=MB}
C {ipin.sym} -60 0 0 0 {name=p7 lab=AZ}
C {ipin.sym} -60 40 0 0 {name=p8 lab=CLK}
C {iopin.sym} -60 80 0 1 {name=p9 lab=IB}
C {iopin.sym} 5500 160 0 0 {name=p10 lab=OUT}
N 160 270 160 540 {}
N 160 600 160 660 {}
N 380 270 380 540 {}
N 600 270 600 540 {}
N 600 600 600 660 {}
N 820 270 820 540 {}
N 1920 270 1920 900 {}
N 1040 480 1040 540 {}
N 1040 600 1040 900 {}
N 1480 480 1480 540 {}
N 1260 600 1260 660 {}
N 1260 720 1260 900 {}
N 1700 600 1700 660 {}
N 2140 270 2140 900 {}
N 2580 270 2580 540 {}
N 2580 600 2580 660 {}
N 2580 720 2580 900 {}
N 2800 270 2800 540 {}
N 2800 600 2800 660 {}
N 3460 270 3460 900 {}
N 3900 270 3900 900 {}
N 3680 270 3680 900 {}
N 4120 270 4120 900 {}
N 4340 270 4340 540 {}
N 4340 600 4340 900 {}
N 4780 270 4780 540 {}
N 4780 600 4780 900 {}
N 3060 240 3200 240 {}
N 1920 960 1920 1020 {}
N 1040 960 1040 1020 {}
N 2360 960 2360 1020 {}
N 1260 960 1260 1020 {}
N 1480 960 1480 1020 {}
N 2140 960 2140 1020 {}
N 2580 960 2580 1020 {}
N 3460 960 3460 1020 {}
N 3900 960 3900 1020 {}
N 3680 960 3680 1020 {}
N 4120 960 4120 1020 {}
N 4340 960 4340 1020 {}
N 4780 960 4780 1020 {}
N 5220 960 5220 1020 {}
N 40 1020 1040 1020 {}
N 1040 1020 1260 1020 {}
N 1260 1020 1480 1020 {}
N 1480 1020 1920 1020 {}
N 1920 1020 2140 1020 {}
N 2140 1020 2360 1020 {}
N 2360 1020 2580 1020 {}
N 2580 1020 3460 1020 {}
N 3460 1020 3680 1020 {}
N 3680 1020 3900 1020 {}
N 3900 1020 4120 1020 {}
N 4120 1020 4340 1020 {}
N 4340 1020 4780 1020 {}
N 4780 1020 5220 1020 {}
N 1920 210 1920 -60 {}
N 1040 0 1040 -60 {}
N 1480 0 1480 -60 {}
N 2140 210 2140 -60 {}
N 2580 210 2580 -60 {}
N 2800 210 2800 -60 {}
N 3020 210 3020 -60 {}
N 3240 210 3240 -60 {}
N 3460 210 3460 -60 {}
N 3900 210 3900 -60 {}
N 3680 210 3680 -60 {}
N 4120 210 4120 -60 {}
N 4340 210 4340 -60 {}
N 4560 210 4560 -60 {}
N 4780 210 4780 -60 {}
N 5000 210 5000 -60 {}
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
N 4120 -60 4340 -60 {}
N 4340 -60 4560 -60 {}
N 4560 -60 4780 -60 {}
N 4780 -60 5000 -60 {}
N 1920 930 1920 960 {}
N 1920 240 1920 210 {}
N 1040 930 1040 960 {}
N 2360 930 2360 960 {}
N 2140 930 2140 960 {}
N 2140 240 2140 210 {}
N 2580 930 2580 960 {}
N 2580 240 2580 210 {}
N 2800 240 2800 210 {}
N 3020 240 3020 210 {}
N 3240 240 3240 210 {}
N 3460 930 3460 960 {}
N 3460 240 3460 210 {}
N 3900 930 3900 960 {}
N 3900 240 3900 210 {}
N 3680 930 3680 960 {}
N 3680 240 3680 210 {}
N 4120 930 4120 960 {}
N 4120 240 4120 210 {}
N 4340 930 4340 960 {}
N 4340 240 4340 210 {}
N 4560 240 4560 210 {}
N 4780 930 4780 960 {}
N 4780 240 4780 210 {}
N 5000 240 5000 210 {}
N 5220 930 5220 900 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 570 0 0 {name=SPA_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l1 lab=AZ}
C {lab_pin.sym} 160 600 0 1 {name=l2 lab=INP}
C {lab_pin.sym} 160 570 0 1 {name=l3 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 140 240 0 0 {name=SPA_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 270 0 1 {name=l4 lab=PA}
C {lab_pin.sym} 120 240 0 0 {name=l5 lab=AZB}
C {lab_pin.sym} 160 210 0 1 {name=l6 lab=INP}
C {lab_pin.sym} 160 240 0 1 {name=l7 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 570 0 1 {name=SPB_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l8 lab=AZB}
C {lab_pin.sym} 380 600 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 380 570 0 0 {name=l10 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 1 {name=SPB_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 270 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 420 240 0 1 {name=l12 lab=AZ}
C {lab_pin.sym} 380 210 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 380 240 0 0 {name=l14 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 580 570 0 0 {name=SMA_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 570 0 0 {name=l15 lab=AZ}
C {lab_pin.sym} 600 600 0 1 {name=l16 lab=INM}
C {lab_pin.sym} 600 570 0 1 {name=l17 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 580 240 0 0 {name=SMA_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l18 lab=MA}
C {lab_pin.sym} 560 240 0 0 {name=l19 lab=AZB}
C {lab_pin.sym} 600 210 0 1 {name=l20 lab=INM}
C {lab_pin.sym} 600 240 0 1 {name=l21 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 840 570 0 1 {name=SMB_N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l22 lab=AZB}
C {lab_pin.sym} 820 600 0 0 {name=l23 lab=INM}
C {lab_pin.sym} 820 570 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 840 240 0 1 {name=SMB_P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=MB}
C {lab_pin.sym} 860 240 0 1 {name=l26 lab=AZ}
C {lab_pin.sym} 820 210 0 0 {name=l27 lab=INM}
C {lab_pin.sym} 820 240 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1900 930 0 0 {name=MI1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 930 0 0 {name=l29 lab=AZ}
C {sky130_fd_pr/pfet_01v8.sym} 1900 240 0 0 {name=MI2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l30 lab=AZB}
C {lab_pin.sym} 1880 240 0 0 {name=l31 lab=AZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 690 0 0 {name=CAZ1 W=29.24 L=29.24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 160 720 0 1 {name=l32 lab=GP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 690 0 0 {name=CAZ2 W=29.24 L=29.24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 720 0 1 {name=l33 lab=GM}
C {sky130_fd_pr/nfet_01v8.sym} 1020 570 0 0 {name=MN1 W=10.32 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l34 lab=GP}
C {lab_pin.sym} 1040 600 0 1 {name=l35 lab=TP}
C {lab_pin.sym} 1040 570 0 1 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1460 570 0 0 {name=MN2 W=10.32 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 570 0 0 {name=l37 lab=GM}
C {lab_pin.sym} 1480 600 0 1 {name=l38 lab=TP}
C {lab_pin.sym} 1480 570 0 1 {name=l39 lab=VSSA}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 30 0 0 {name=RL1_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 90 0 0 {name=RL1_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 60 0 1 {name=l40 lab=RL1_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 150 0 0 {name=RL1_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 120 0 1 {name=l41 lab=RL1_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 210 0 0 {name=RL1_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 180 0 1 {name=l42 lab=RL1_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 270 0 0 {name=RL1_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 240 0 1 {name=l43 lab=RL1_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 330 0 0 {name=RL1_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 300 0 1 {name=l44 lab=RL1_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 390 0 0 {name=RL1_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 360 0 1 {name=l45 lab=RL1_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 450 0 0 {name=RL1_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1040 420 0 1 {name=l46 lab=RL1_n7}
C {lab_pin.sym} 1020 30 0 0 {name=l47 lab=VSSA}
N 1020 30 1020 90 {}
N 1020 90 1020 150 {}
N 1020 150 1020 210 {}
N 1020 210 1020 270 {}
N 1020 270 1020 330 {}
N 1020 330 1020 390 {}
N 1020 390 1020 450 {}
C {lab_pin.sym} 1040 480 0 1 {name=l48 lab=OM}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 30 0 0 {name=RL2_1 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 90 0 0 {name=RL2_2 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 60 0 1 {name=l49 lab=RL2_n1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 150 0 0 {name=RL2_3 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 120 0 1 {name=l50 lab=RL2_n2}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 210 0 0 {name=RL2_4 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 180 0 1 {name=l51 lab=RL2_n3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 270 0 0 {name=RL2_5 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 240 0 1 {name=l52 lab=RL2_n4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 330 0 0 {name=RL2_6 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 300 0 1 {name=l53 lab=RL2_n5}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 390 0 0 {name=RL2_7 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 360 0 1 {name=l54 lab=RL2_n6}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1480 450 0 0 {name=RL2_8 L=3.42 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1480 420 0 1 {name=l55 lab=RL2_n7}
C {lab_pin.sym} 1460 30 0 0 {name=l56 lab=VSSA}
N 1460 30 1460 90 {}
N 1460 90 1460 150 {}
N 1460 150 1460 210 {}
N 1460 210 1460 270 {}
N 1460 270 1460 330 {}
N 1460 330 1460 390 {}
N 1460 390 1460 450 {}
C {lab_pin.sym} 1480 480 0 1 {name=l57 lab=OP}
C {sky130_fd_pr/nfet_01v8.sym} 1020 930 0 0 {name=MN5 W=0.42 L=2.0 nf=1 mult=19 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 930 0 0 {name=l58 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 2340 930 0 0 {name=MN6 W=0.42 L=2.0 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 900 0 1 {name=l59 lab=IB}
C {lab_pin.sym} 2320 930 0 0 {name=l60 lab=IB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 930 0 0 {name=CL1 W=10.9 L=10.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 930 0 0 {name=CL2 W=10.9 L=10.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 900 0 1 {name=l61 lab=OP}
C {sky130_fd_pr/nfet_01v8.sym} 1240 690 0 0 {name=SAZ1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l62 lab=AZ}
C {lab_pin.sym} 1260 720 0 1 {name=l63 lab=OM}
C {lab_pin.sym} 1260 690 0 1 {name=l64 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 690 0 0 {name=SAZ2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 690 0 0 {name=l65 lab=AZ}
C {lab_pin.sym} 1700 720 0 1 {name=l66 lab=OP}
C {lab_pin.sym} 1700 690 0 1 {name=l67 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1240 570 0 0 {name=SAZP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 600 0 1 {name=l68 lab=GP}
C {lab_pin.sym} 1220 570 0 0 {name=l69 lab=AZB}
C {lab_pin.sym} 1260 540 0 1 {name=l70 lab=OM}
C {lab_pin.sym} 1260 570 0 1 {name=l71 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1680 570 0 0 {name=SAZP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 600 0 1 {name=l72 lab=GM}
C {lab_pin.sym} 1660 570 0 0 {name=l73 lab=AZB}
C {lab_pin.sym} 1700 540 0 1 {name=l74 lab=OP}
C {lab_pin.sym} 1700 570 0 1 {name=l75 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2160 930 0 1 {name=MC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 930 0 1 {name=l76 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 2160 240 0 1 {name=MC2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 270 0 0 {name=l77 lab=CLKL}
C {lab_pin.sym} 2180 240 0 1 {name=l78 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 2560 930 0 0 {name=ML9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 930 0 0 {name=l79 lab=CLKL}
C {sky130_fd_pr/nfet_01v8.sym} 2560 690 0 0 {name=ML1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 690 0 0 {name=l80 lab=OM}
C {lab_pin.sym} 2580 720 0 1 {name=l81 lab=TL}
C {lab_pin.sym} 2580 690 0 1 {name=l82 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2820 690 0 1 {name=ML2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 690 0 1 {name=l83 lab=OP}
C {lab_pin.sym} 2800 720 0 0 {name=l84 lab=TL}
C {lab_pin.sym} 2800 690 0 0 {name=l85 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2560 570 0 0 {name=ML3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 570 0 0 {name=l86 lab=QP}
C {lab_pin.sym} 2580 600 0 1 {name=l87 lab=XM}
C {lab_pin.sym} 2580 570 0 1 {name=l88 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2820 570 0 1 {name=ML4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2840 570 0 1 {name=l89 lab=QM}
C {lab_pin.sym} 2800 600 0 0 {name=l90 lab=XP}
C {lab_pin.sym} 2800 570 0 0 {name=l91 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2560 240 0 0 {name=ML5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 270 0 1 {name=l92 lab=QM}
C {lab_pin.sym} 2540 240 0 0 {name=l93 lab=QP}
C {sky130_fd_pr/pfet_01v8.sym} 2820 240 0 1 {name=ML6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l94 lab=QP}
C {lab_pin.sym} 2840 240 0 1 {name=l95 lab=QM}
C {sky130_fd_pr/pfet_01v8.sym} 3040 240 0 1 {name=ML7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l96 lab=QM}
C {lab_pin.sym} 3060 240 0 1 {name=l97 lab=CLKL}
C {sky130_fd_pr/pfet_01v8.sym} 3220 240 0 0 {name=ML8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3240 270 0 1 {name=l98 lab=QP}
C {sky130_fd_pr/nfet_01v8.sym} 3440 930 0 0 {name=MBM1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 930 0 0 {name=l99 lab=QM}
C {sky130_fd_pr/pfet_01v8.sym} 3440 240 0 0 {name=MBM2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3460 270 0 1 {name=l100 lab=QMI}
C {lab_pin.sym} 3420 240 0 0 {name=l101 lab=QM}
C {sky130_fd_pr/nfet_01v8.sym} 3880 930 0 0 {name=MBM3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 930 0 0 {name=l102 lab=QMI}
C {sky130_fd_pr/pfet_01v8.sym} 3880 240 0 0 {name=MBM4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 270 0 1 {name=l103 lab=QMB}
C {lab_pin.sym} 3860 240 0 0 {name=l104 lab=QMI}
C {sky130_fd_pr/nfet_01v8.sym} 3700 930 0 1 {name=MBP1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 930 0 1 {name=l105 lab=QP}
C {sky130_fd_pr/pfet_01v8.sym} 3700 240 0 1 {name=MBP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 270 0 0 {name=l106 lab=QPI}
C {lab_pin.sym} 3720 240 0 1 {name=l107 lab=QP}
C {sky130_fd_pr/nfet_01v8.sym} 4140 930 0 1 {name=MBP3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4160 930 0 1 {name=l108 lab=QPI}
C {sky130_fd_pr/pfet_01v8.sym} 4140 240 0 1 {name=MBP4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 270 0 0 {name=l109 lab=QPB}
C {lab_pin.sym} 4160 240 0 1 {name=l110 lab=QPI}
C {sky130_fd_pr/nfet_01v8.sym} 4320 570 0 0 {name=MS1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4300 570 0 0 {name=l111 lab=QMB}
C {lab_pin.sym} 4340 600 0 1 {name=l112 lab=NS1}
C {lab_pin.sym} 4340 570 0 1 {name=l113 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4320 930 0 0 {name=MS2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4300 930 0 0 {name=l114 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 4320 240 0 0 {name=MS3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4340 270 0 1 {name=l115 lab=OUT}
C {lab_pin.sym} 4300 240 0 0 {name=l116 lab=QMB}
C {sky130_fd_pr/pfet_01v8.sym} 4580 240 0 1 {name=MS4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4560 270 0 0 {name=l117 lab=OUT}
C {lab_pin.sym} 4600 240 0 1 {name=l118 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 4760 570 0 0 {name=MS5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4740 570 0 0 {name=l119 lab=QPB}
C {lab_pin.sym} 4780 600 0 1 {name=l120 lab=NS2}
C {lab_pin.sym} 4780 570 0 1 {name=l121 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 4760 930 0 0 {name=MS6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4740 930 0 0 {name=l122 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 4760 240 0 0 {name=MS7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 270 0 1 {name=l123 lab=QB}
C {lab_pin.sym} 4740 240 0 0 {name=l124 lab=QPB}
C {sky130_fd_pr/pfet_01v8.sym} 5020 240 0 1 {name=MS8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5000 270 0 0 {name=l125 lab=QB}
C {lab_pin.sym} 5040 240 0 1 {name=l126 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 5200 930 0 0 {name=DUM_MN1_MN2 W=10.32 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 900 0 1 {name=l127 lab=VSSA}
C {lab_pin.sym} 5180 930 0 0 {name=l128 lab=VSSA}
