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
C {iopin.sym} -200 80 0 0 {name=p3 lab=IN}
C {iopin.sym} -200 120 0 0 {name=p4 lab=RAMP}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VB}
C {ipin.sym} -200 200 0 0 {name=p6 lab=RST}
C {itslope_mirror.sym} 0 0 0 0 {name=XM spiceprefix=X}
C {lab_pin.sym} 80 0 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 80 20 0 1 {name=l2 lab=VSSA}
C {lab_pin.sym} 80 40 0 1 {name=l3 lab=IN}
C {lab_pin.sym} 80 60 0 1 {name=l4 lab=RAMP}
C {lab_pin.sym} 80 80 0 1 {name=l5 lab=VB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=CINT W=15.735 L=15.735 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l6 lab=RAMP}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=SRST W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l8 lab=RAMP}
C {lab_pin.sym} 460 0 0 0 {name=l9 lab=RST}
C {lab_pin.sym} 500 30 0 1 {name=l10 lab=VSSA}
C {lab_pin.sym} 500 0 0 1 {name=l11 lab=VSSA}
