v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data (tcl/schematic/00_cells.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -60 0 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -60 40 0 1 {name=p2 lab=VSSA}
C {iopin.sym} -60 80 0 1 {name=p3 lab=VDDD}
C {iopin.sym} -60 120 0 1 {name=p4 lab=VSSD}
C {iopin.sym} -60 160 0 1 {name=p5 lab=VIN}
C {ipin.sym} -60 200 0 0 {name=p6 lab=CLK}
C {ipin.sym} -60 240 0 0 {name=p7 lab=rst_n}
C {ipin.sym} -60 280 0 0 {name=p8 lab=start}
C {opin.sym} 2420 0 0 0 {name=p9 lab=done}
C {opin.sym} 2420 40 0 0 {name=p10 lab=code_0}
C {opin.sym} 2420 80 0 0 {name=p11 lab=code_1}
C {opin.sym} 2420 120 0 0 {name=p12 lab=code_2}
C {opin.sym} 2420 160 0 0 {name=p13 lab=code_3}
C {opin.sym} 2420 200 0 0 {name=p14 lab=code_4}
C {opin.sym} 2420 240 0 0 {name=p15 lab=code_5}
C {opin.sym} 2420 280 0 0 {name=p16 lab=code_6}
C {opin.sym} 2420 320 0 0 {name=p17 lab=code_7}
C {itslope_ref.sym} 270 90 0 0 {name=XREF spiceprefix=X}
C {lab_pin.sym} 350 90 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 350 110 0 1 {name=l2 lab=VSSA}
C {lab_pin.sym} 190 90 0 0 {name=l3 lab=PG}
C {lab_pin.sym} 350 130 0 1 {name=l4 lab=IO1}
C {lab_pin.sym} 350 150 0 1 {name=l5 lab=IO2}
C {lab_pin.sym} 350 170 0 1 {name=l6 lab=IO3}
C {itslope_bias.sym} 710 90 0 0 {name=XBIAS spiceprefix=X}
C {lab_pin.sym} 790 90 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 790 110 0 1 {name=l8 lab=VSSA}
C {lab_pin.sym} 630 90 0 0 {name=l9 lab=IO1}
C {lab_pin.sym} 790 130 0 1 {name=l10 lab=IO2}
C {lab_pin.sym} 790 150 0 1 {name=l11 lab=RIN}
C {lab_pin.sym} 790 170 0 1 {name=l12 lab=RVB}
C {itslope_ramp.sym} 1150 90 0 0 {name=XRAMP spiceprefix=X}
C {lab_pin.sym} 1230 90 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 1230 110 0 1 {name=l14 lab=VSSA}
C {lab_pin.sym} 1230 130 0 1 {name=l15 lab=RIN}
C {lab_pin.sym} 1230 150 0 1 {name=l16 lab=RAMP}
C {lab_pin.sym} 1230 170 0 1 {name=l17 lab=RVB}
C {lab_pin.sym} 1070 90 0 0 {name=l18 lab=ramp_en}
C {itslope_cmp.sym} 1590 70 0 0 {name=XCMP spiceprefix=X}
C {lab_pin.sym} 1670 70 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 1670 90 0 1 {name=l20 lab=VSSA}
C {lab_pin.sym} 1670 110 0 1 {name=l21 lab=VIN}
C {lab_pin.sym} 1670 130 0 1 {name=l22 lab=RAMP}
C {lab_pin.sym} 1670 150 0 1 {name=l23 lab=IO2}
C {lab_pin.sym} 1670 170 0 1 {name=l24 lab=VSSA}
C {lab_pin.sym} 1510 70 0 0 {name=l25 lab=az}
C {lab_pin.sym} 1510 90 0 0 {name=l26 lab=CLK}
C {lab_pin.sym} 1510 110 0 0 {name=l27 lab=IO3}
C {lab_pin.sym} 1670 190 0 1 {name=l28 lab=cmp}
C {itslope_ctrl_single8a8.sym} 2030 0 0 0 {name=XCTRL spiceprefix=X}
C {lab_pin.sym} 1950 0 0 0 {name=l29 lab=CLK}
C {lab_pin.sym} 1950 20 0 0 {name=l30 lab=rst_n}
C {lab_pin.sym} 1950 40 0 0 {name=l31 lab=start}
C {lab_pin.sym} 1950 60 0 0 {name=l32 lab=cmp}
C {lab_pin.sym} 2110 0 0 1 {name=l33 lab=az}
C {lab_pin.sym} 2110 20 0 1 {name=l34 lab=ramp_rst}
C {lab_pin.sym} 2110 40 0 1 {name=l35 lab=ramp_en}
C {lab_pin.sym} 2110 60 0 1 {name=l36 lab=done}
C {lab_pin.sym} 2110 80 0 1 {name=l37 lab=code_0}
C {lab_pin.sym} 2110 100 0 1 {name=l38 lab=code_1}
C {lab_pin.sym} 2110 120 0 1 {name=l39 lab=code_2}
C {lab_pin.sym} 2110 140 0 1 {name=l40 lab=code_3}
C {lab_pin.sym} 2110 160 0 1 {name=l41 lab=code_4}
C {lab_pin.sym} 2110 180 0 1 {name=l42 lab=code_5}
C {lab_pin.sym} 2110 200 0 1 {name=l43 lab=code_6}
C {lab_pin.sym} 2110 220 0 1 {name=l44 lab=code_7}
C {lab_pin.sym} 2110 240 0 1 {name=l45 lab=VDDD}
C {lab_pin.sym} 2110 260 0 1 {name=l46 lab=VSSD}
