v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -60 0 0 1 {name=p2 lab=VSSA}
C {iopin.sym} -60 40 0 1 {name=p3 lab=IN}
C {iopin.sym} 1320 0 0 0 {name=p4 lab=OUT}
C {iopin.sym} -60 80 0 1 {name=p5 lab=VB}
N 380 60 380 120 {}
N 600 60 600 120 {}
N 420 150 560 150 {}
N 420 30 560 30 {}
N 160 0 160 -60 {}
N 380 0 380 -60 {}
N 600 0 600 -60 {}
N 820 0 820 -60 {}
N 1040 0 1040 -60 {}
N 40 -60 160 -60 {}
N 160 -60 380 -60 {}
N 380 -60 600 -60 {}
N 600 -60 820 -60 {}
N 820 -60 1040 -60 {}
N 160 30 160 0 {}
N 380 30 380 0 {}
N 600 30 600 0 {}
N 820 30 820 0 {}
N 1040 30 1040 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 30 0 0 {name=MPB W=0.42 L=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 60 0 1 {name=l1 lab=VB}
C {lab_pin.sym} 120 30 0 0 {name=l2 lab=VB}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 1 {name=MP3 W=2.1 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 180 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 420 150 0 1 {name=l4 lab=VB}
C {lab_pin.sym} 380 150 0 0 {name=l5 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 30 0 1 {name=MP1 W=185.63 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l6 lab=M1}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=IN}
C {sky130_fd_pr/pfet_01v8.sym} 580 150 0 0 {name=MP4 W=2.1 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 180 0 1 {name=l8 lab=OUT}
C {lab_pin.sym} 600 150 0 1 {name=l9 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 580 30 0 0 {name=MP2 W=185.63 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 60 0 1 {name=l10 lab=M2}
C {sky130_fd_pr/pfet_01v8.sym} 800 30 0 0 {name=DUM_MP1_MP2 W=9.77 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 60 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 780 30 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1020 30 0 0 {name=DUM_MP3_MP4 W=2.1 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 60 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=VDDA}
