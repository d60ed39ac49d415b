v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 120 0 1 {name=p2 lab=VSSA}
C {iopin.sym} 40 40 0 1 {name=p3 lab=IN}
C {iopin.sym} 1100 0 0 0 {name=p4 lab=RAMP}
C {iopin.sym} 40 80 0 1 {name=p5 lab=VB}
C {ipin.sym} 40 120 0 0 {name=p6 lab=RST}
N 600 60 600 120 {}
N 820 60 820 120 {}
N 40 120 600 120 {}
N 600 120 820 120 {}
N 820 30 820 60 {}
C {itslope_mirror.sym} 270 10 0 0 {name=XM spiceprefix=X}
C {lab_pin.sym} 350 10 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 350 30 0 1 {name=l2 lab=VSSA}
C {lab_pin.sym} 190 10 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 350 50 0 1 {name=l4 lab=RAMP}
C {lab_pin.sym} 190 30 0 0 {name=l5 lab=VB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 30 0 0 {name=CINT W=15.735 L=15.735 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 0 0 1 {name=l6 lab=RAMP}
C {sky130_fd_pr/nfet_01v8.sym} 800 30 0 0 {name=SRST W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 0 0 1 {name=l7 lab=RAMP}
C {lab_pin.sym} 780 30 0 0 {name=l8 lab=RST}
