v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -200 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 120 0 0 {name=p4 lab=INM}
C {iopin.sym} -200 160 0 0 {name=p5 lab=OUT}
C {iopin.sym} -200 200 0 0 {name=p6 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=10.71 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INM}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=T}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MN2 W=10.71 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=N2}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=T}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MP3 W=15.38 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l9 lab=N1}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=N1}
C {lab_pin.sym} 500 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP4 W=15.38 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l13 lab=N2}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=N2}
C {lab_pin.sym} 740 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MP5 W=15.38 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l17 lab=N5C}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=N1}
C {lab_pin.sym} 980 -30 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP5C W=15.38 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=N3}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=N5C}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MP6 W=15.38 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l25 lab=N6C}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=N2}
C {lab_pin.sym} 1460 -30 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 1460 0 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MP6C W=15.38 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 1700 -30 0 1 {name=l31 lab=N6C}
C {lab_pin.sym} 1700 0 0 1 {name=l32 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPB W=0.42 L=7.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=VBP}
C {lab_pin.sym} -20 160 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 20 130 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 20 160 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 240 160 0 0 {name=MN11 W=1.34 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 130 0 1 {name=l37 lab=VBP}
C {lab_pin.sym} 220 160 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 260 190 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 260 160 0 1 {name=l40 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 480 160 0 0 {name=MN7 W=4.78 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 130 0 1 {name=l41 lab=N3}
C {lab_pin.sym} 460 160 0 0 {name=l42 lab=N3}
C {lab_pin.sym} 500 190 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 500 160 0 1 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 720 160 0 0 {name=MN8 W=4.78 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 130 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 700 160 0 0 {name=l46 lab=N3}
C {lab_pin.sym} 740 190 0 1 {name=l47 lab=VSSA}
C {lab_pin.sym} 740 160 0 1 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 960 160 0 0 {name=MN9 W=1.34 L=2.0 nf=1 mult=18 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 130 0 1 {name=l49 lab=T}
C {lab_pin.sym} 940 160 0 0 {name=l50 lab=IB}
C {lab_pin.sym} 980 190 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 980 160 0 1 {name=l52 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MN10 W=1.34 L=2.0 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l53 lab=IB}
C {lab_pin.sym} 1180 160 0 0 {name=l54 lab=IB}
C {lab_pin.sym} 1220 190 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 1220 160 0 1 {name=l56 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 160 0 0 {name=CC W=25.7 L=25.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 130 0 0 {name=l57 lab=OUT}
C {lab_pin.sym} 1440 190 0 0 {name=l58 lab=VSSA}
