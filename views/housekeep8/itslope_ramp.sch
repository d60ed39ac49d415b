v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -60 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 240 0 1 {name=p2 lab=VSSA}
C {iopin.sym} -60 0 0 1 {name=p3 lab=IN}
C {iopin.sym} 1320 0 0 0 {name=p4 lab=RAMP}
C {iopin.sym} -60 40 0 1 {name=p5 lab=VB}
C {ipin.sym} -60 80 0 0 {name=p6 lab=EN}
N 600 60 600 120 {}
N 820 180 820 240 {}
N 600 180 600 240 {}
N 1040 180 1040 240 {}
N 40 240 600 240 {}
N 600 240 820 240 {}
N 820 240 1040 240 {}
N 600 0 600 -60 {}
N 40 -60 600 -60 {}
N 600 150 600 180 {}
N 600 30 600 0 {}
N 1040 150 1040 180 {}
C {itslope_mirror.sym} 270 10 0 0 {name=XM spiceprefix=X}
C {lab_pin.sym} 350 10 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 350 30 0 1 {name=l2 lab=VSSA}
C {lab_pin.sym} 190 10 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 350 50 0 1 {name=l4 lab=RAMP}
C {lab_pin.sym} 190 30 0 0 {name=l5 lab=VB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 150 0 0 {name=CINT W=15.735 L=15.735 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l6 lab=RAMP}
C {sky130_fd_pr/nfet_01v8.sym} 580 150 0 0 {name=SEN_N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 150 0 0 {name=l7 lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 580 30 0 0 {name=SEN_P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 60 0 1 {name=l8 lab=RST}
C {lab_pin.sym} 560 30 0 0 {name=l9 lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 1020 150 0 0 {name=SRST W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 120 0 1 {name=l10 lab=RAMP}
C {lab_pin.sym} 1000 150 0 0 {name=l11 lab=RST}
