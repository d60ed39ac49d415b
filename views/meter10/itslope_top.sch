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
C {opin.sym} 2860 0 0 0 {name=p9 lab=done}
C {opin.sym} 2860 40 0 0 {name=p10 lab=code_0}
C {opin.sym} 2860 80 0 0 {name=p11 lab=code_1}
C {opin.sym} 2860 120 0 0 {name=p12 lab=code_2}
C {opin.sym} 2860 160 0 0 {name=p13 lab=code_3}
C {opin.sym} 2860 200 0 0 {name=p14 lab=code_4}
C {opin.sym} 2860 240 0 0 {name=p15 lab=code_5}
C {opin.sym} 2860 280 0 0 {name=p16 lab=code_6}
C {opin.sym} 2860 320 0 0 {name=p17 lab=code_7}
C {opin.sym} 2860 360 0 0 {name=p18 lab=code_8}
C {opin.sym} 2860 400 0 0 {name=p19 lab=code_9}
C {itslope_ref.sym} 270 110 0 0 {name=XREF spiceprefix=X}
C {lab_pin.sym} 350 110 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 350 130 0 1 {name=l2 lab=VSSA}
C {lab_pin.sym} 190 110 0 0 {name=l3 lab=PG}
C {lab_pin.sym} 350 150 0 1 {name=l4 lab=IO1}
C {lab_pin.sym} 350 170 0 1 {name=l5 lab=IO2}
C {lab_pin.sym} 350 190 0 1 {name=l6 lab=IO3}
C {lab_pin.sym} 350 210 0 1 {name=l7 lab=IO4}
C {itslope_bias.sym} 710 140 0 0 {name=XBIAS spiceprefix=X}
C {lab_pin.sym} 790 140 0 1 {name=l8 lab=VDDA}
C {lab_pin.sym} 790 160 0 1 {name=l9 lab=VSSA}
C {lab_pin.sym} 630 140 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 630 160 0 0 {name=l11 lab=IO2}
C {lab_pin.sym} 790 180 0 1 {name=l12 lab=IOFF}
C {itslope_mirror.sym} 1150 140 0 0 {name=XMIR spiceprefix=X}
C {lab_pin.sym} 1230 140 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 1230 160 0 1 {name=l14 lab=VSSA}
C {lab_pin.sym} 1070 140 0 0 {name=l15 lab=IO1}
C {lab_pin.sym} 1230 180 0 1 {name=l16 lab=IREF}
C {itslope_integrator.sym} 1590 100 0 0 {name=XINT spiceprefix=X}
C {lab_pin.sym} 1670 100 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 1670 120 0 1 {name=l18 lab=VSSA}
C {lab_pin.sym} 1670 140 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 1510 100 0 0 {name=l20 lab=IO2}
C {lab_pin.sym} 1670 160 0 1 {name=l21 lab=IO3}
C {lab_pin.sym} 1670 180 0 1 {name=l22 lab=IOFF}
C {lab_pin.sym} 1670 200 0 1 {name=l23 lab=IREF}
C {lab_pin.sym} 1510 120 0 0 {name=l24 lab=int_in}
C {lab_pin.sym} 1510 140 0 0 {name=l25 lab=int_ref}
C {lab_pin.sym} 1510 160 0 0 {name=l26 lab=int_rst}
C {lab_pin.sym} 1670 220 0 1 {name=l27 lab=VOUT}
C {itslope_cmp.sym} 2030 100 0 0 {name=XCMP spiceprefix=X}
C {lab_pin.sym} 2110 100 0 1 {name=l28 lab=VDDA}
C {lab_pin.sym} 2110 120 0 1 {name=l29 lab=VSSA}
C {lab_pin.sym} 2110 140 0 1 {name=l30 lab=VOUT}
C {lab_pin.sym} 2110 160 0 1 {name=l31 lab=VOUT}
C {lab_pin.sym} 2110 180 0 1 {name=l32 lab=IO2}
C {lab_pin.sym} 2110 200 0 1 {name=l33 lab=IO2}
C {lab_pin.sym} 1950 100 0 0 {name=l34 lab=az}
C {lab_pin.sym} 1950 120 0 0 {name=l35 lab=CLK}
C {lab_pin.sym} 1950 140 0 0 {name=l36 lab=IO4}
C {lab_pin.sym} 2110 220 0 1 {name=l37 lab=cmp}
C {itslope_ctrl_dual10n6a5.sym} 2470 0 0 0 {name=XCTRL spiceprefix=X}
C {lab_pin.sym} 2390 0 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 2390 20 0 0 {name=l39 lab=rst_n}
C {lab_pin.sym} 2390 40 0 0 {name=l40 lab=start}
C {lab_pin.sym} 2390 60 0 0 {name=l41 lab=cmp}
C {lab_pin.sym} 2550 0 0 1 {name=l42 lab=az}
C {lab_pin.sym} 2550 20 0 1 {name=l43 lab=int_in}
C {lab_pin.sym} 2550 40 0 1 {name=l44 lab=int_ref}
C {lab_pin.sym} 2550 60 0 1 {name=l45 lab=int_rst}
C {lab_pin.sym} 2550 80 0 1 {name=l46 lab=done}
C {lab_pin.sym} 2550 100 0 1 {name=l47 lab=code_0}
C {lab_pin.sym} 2550 120 0 1 {name=l48 lab=code_1}
C {lab_pin.sym} 2550 140 0 1 {name=l49 lab=code_2}
C {lab_pin.sym} 2550 160 0 1 {name=l50 lab=code_3}
C {lab_pin.sym} 2550 180 0 1 {name=l51 lab=code_4}
C {lab_pin.sym} 2550 200 0 1 {name=l52 lab=code_5}
C {lab_pin.sym} 2550 220 0 1 {name=l53 lab=code_6}
C {lab_pin.sym} 2550 240 0 1 {name=l54 lab=code_7}
C {lab_pin.sym} 2550 260 0 1 {name=l55 lab=code_8}
C {lab_pin.sym} 2550 280 0 1 {name=l56 lab=code_9}
C {lab_pin.sym} 2550 300 0 1 {name=l57 lab=VDDD}
C {lab_pin.sym} 2550 320 0 1 {name=l58 lab=VSSD}
