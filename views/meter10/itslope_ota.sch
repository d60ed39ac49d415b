v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 360 0 1 {name=p2 lab=VSSA}
C {ipin.sym} -60 0 0 0 {name=p3 lab=INP}
C {ipin.sym} -60 40 0 0 {name=p4 lab=INM}
C {iopin.sym} 1980 0 0 0 {name=p5 lab=OUT}
C {iopin.sym} -60 80 0 1 {name=p6 lab=IB}
N 160 60 160 120 {}
N 160 180 160 240 {}
N 380 60 380 120 {}
N 1040 60 1040 120 {}
N 1040 180 1040 240 {}
N 1260 60 1260 120 {}
N 1260 180 1260 240 {}
N 600 60 600 240 {}
N 1080 150 1220 150 {}
N 640 270 780 270 {}
N 1080 270 1220 270 {}
N 600 300 600 360 {}
N 1040 300 1040 360 {}
N 1260 300 1260 360 {}
N 160 300 160 360 {}
N 820 300 820 360 {}
N 1480 300 1480 360 {}
N 1700 300 1700 360 {}
N 40 360 160 360 {}
N 160 360 600 360 {}
N 600 360 820 360 {}
N 820 360 1040 360 {}
N 1040 360 1260 360 {}
N 1260 360 1480 360 {}
N 1480 360 1700 360 {}
N 160 0 160 -60 {}
N 380 0 380 -60 {}
N 1040 0 1040 -60 {}
N 1260 0 1260 -60 {}
N 600 0 600 -60 {}
N 40 -60 160 -60 {}
N 160 -60 380 -60 {}
N 380 -60 600 -60 {}
N 600 -60 1040 -60 {}
N 1040 -60 1260 -60 {}
N 160 30 160 0 {}
N 380 30 380 0 {}
N 1040 30 1040 0 {}
N 1260 30 1260 0 {}
N 600 30 600 0 {}
N 600 270 600 300 {}
N 1040 270 1040 300 {}
N 1260 270 1260 300 {}
N 160 270 160 300 {}
N 820 270 820 300 {}
N 1700 270 1700 240 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 150 0 0 {name=MN1 W=10.71 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 150 0 0 {name=l1 lab=INM}
C {lab_pin.sym} 160 180 0 1 {name=l2 lab=T}
C {lab_pin.sym} 160 150 0 1 {name=l3 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 1 {name=MN2 W=10.71 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l4 lab=INP}
C {lab_pin.sym} 380 180 0 0 {name=l5 lab=T}
C {lab_pin.sym} 380 150 0 0 {name=l6 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 140 30 0 0 {name=MP3 W=15.38 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 60 0 1 {name=l7 lab=N1}
C {lab_pin.sym} 120 30 0 0 {name=l8 lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} 400 30 0 1 {name=MP4 W=15.38 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l9 lab=N2}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=N2}
C {sky130_fd_pr/pfet_01v8.sym} 1020 30 0 0 {name=MP5 W=15.38 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 60 0 1 {name=l11 lab=N5C}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} 1060 150 0 1 {name=MP5C W=15.38 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 180 0 0 {name=l13 lab=N3}
C {lab_pin.sym} 1080 150 0 1 {name=l14 lab=VBP}
C {lab_pin.sym} 1040 150 0 0 {name=l15 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1280 30 0 1 {name=MP6 W=15.38 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 60 0 0 {name=l16 lab=N6C}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=N2}
C {sky130_fd_pr/pfet_01v8.sym} 1240 150 0 0 {name=MP6C W=15.38 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 180 0 1 {name=l18 lab=OUT}
C {lab_pin.sym} 1260 150 0 1 {name=l19 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 580 30 0 0 {name=MPB W=0.42 L=7.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 60 0 1 {name=l20 lab=VBP}
C {lab_pin.sym} 560 30 0 0 {name=l21 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 620 270 0 1 {name=MN11 W=1.34 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 270 0 1 {name=l22 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 1060 270 0 1 {name=MN7 W=4.78 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 270 0 1 {name=l23 lab=N3}
C {sky130_fd_pr/nfet_01v8.sym} 1240 270 0 0 {name=MN8 W=4.78 L=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 270 0 0 {name=MN9 W=1.34 L=2.0 nf=1 mult=18 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l24 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 800 270 0 0 {name=MN10 W=1.34 L=2.0 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 240 0 1 {name=l25 lab=IB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 270 0 0 {name=CC W=25.7 L=25.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 240 0 1 {name=l26 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 1680 270 0 0 {name=DUM_MN1_MN2 W=10.71 L=4.0 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 240 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 1660 270 0 0 {name=l28 lab=VSSA}
