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
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSSD}
C {opin.sym} -200 160 0 0 {name=p5 lab=VIN}
C {iopin.sym} -200 200 0 0 {name=p6 lab=CLK}
C {iopin.sym} -200 240 0 0 {name=p7 lab=rst_n}
C {iopin.sym} -200 280 0 0 {name=p8 lab=start}
C {iopin.sym} -200 320 0 0 {name=p9 lab=done}
C {iopin.sym} -200 360 0 0 {name=p10 lab=code_0}
C {iopin.sym} -200 400 0 0 {name=p11 lab=code_1}
C {iopin.sym} -200 440 0 0 {name=p12 lab=code_2}
C {iopin.sym} -200 480 0 0 {name=p13 lab=code_3}
C {iopin.sym} -200 520 0 0 {name=p14 lab=code_4}
C {iopin.sym} -200 560 0 0 {name=p15 lab=code_5}
C {iopin.sym} -200 600 0 0 {name=p16 lab=code_6}
C {iopin.sym} -200 640 0 0 {name=p17 lab=code_7}
C {iopin.sym} -200 680 0 0 {name=p18 lab=code_8}
C {iopin.sym} -200 720 0 0 {name=p19 lab=code_9}
C {itslope_ref.sym} 0 0 0 0 {name=XREF spiceprefix=X}
C {lab_pin.sym} 80 0 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 80 20 0 1 {name=l2 lab=VSSA}
C {lab_pin.sym} 80 40 0 1 {name=l3 lab=PG}
C {lab_pin.sym} 80 60 0 1 {name=l4 lab=IO1}
C {lab_pin.sym} 80 80 0 1 {name=l5 lab=IO2}
C {lab_pin.sym} 80 100 0 1 {name=l6 lab=IO3}
C {lab_pin.sym} 80 120 0 1 {name=l7 lab=IO4}
C {itslope_bias.sym} 240 0 0 0 {name=XBIAS spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDDA}
C {lab_pin.sym} 320 20 0 1 {name=l9 lab=VSSA}
C {lab_pin.sym} 160 0 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 320 40 0 1 {name=l11 lab=IO2}
C {lab_pin.sym} 320 60 0 1 {name=l12 lab=IOFF}
C {itslope_mirror.sym} 480 0 0 0 {name=XMIR spiceprefix=X}
C {lab_pin.sym} 560 0 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 560 20 0 1 {name=l14 lab=VSSA}
C {lab_pin.sym} 560 40 0 1 {name=l15 lab=IO1}
C {lab_pin.sym} 560 60 0 1 {name=l16 lab=IREF}
C {itslope_integrator.sym} 720 0 0 0 {name=XINT spiceprefix=X}
C {lab_pin.sym} 800 0 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 800 20 0 1 {name=l18 lab=VSSA}
C {lab_pin.sym} 800 40 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 800 60 0 1 {name=l20 lab=IO2}
C {lab_pin.sym} 800 80 0 1 {name=l21 lab=IO3}
C {lab_pin.sym} 800 100 0 1 {name=l22 lab=IOFF}
C {lab_pin.sym} 800 120 0 1 {name=l23 lab=IREF}
C {lab_pin.sym} 640 0 0 0 {name=l24 lab=int_in}
C {lab_pin.sym} 640 20 0 0 {name=l25 lab=int_ref}
C {lab_pin.sym} 640 40 0 0 {name=l26 lab=int_rst}
C {lab_pin.sym} 800 140 0 1 {name=l27 lab=VOUT}
C {itslope_cmp.sym} 960 0 0 0 {name=XCMP spiceprefix=X}
C {lab_pin.sym} 1040 0 0 1 {name=l28 lab=VDDA}
C {lab_pin.sym} 1040 20 0 1 {name=l29 lab=VSSA}
C {lab_pin.sym} 1040 40 0 1 {name=l30 lab=VOUT}
C {lab_pin.sym} 1040 60 0 1 {name=l31 lab=VOUT}
C {lab_pin.sym} 1040 80 0 1 {name=l32 lab=IO2}
C {lab_pin.sym} 1040 100 0 1 {name=l33 lab=IO2}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=az}
C {lab_pin.sym} 880 20 0 0 {name=l35 lab=CLK}
C {lab_pin.sym} 1040 120 0 1 {name=l36 lab=IO4}
C {lab_pin.sym} 1040 140 0 1 {name=l37 lab=cmp}
C {itslope_ctrl_dual10n6a5.sym} 1200 0 0 0 {name=XCTRL spiceprefix=X}
C {lab_pin.sym} 1280 0 0 1 {name=l38 lab=CLK}
C {lab_pin.sym} 1280 20 0 1 {name=l39 lab=rst_n}
C {lab_pin.sym} 1280 40 0 1 {name=l40 lab=start}
C {lab_pin.sym} 1280 60 0 1 {name=l41 lab=cmp}
C {lab_pin.sym} 1280 80 0 1 {name=l42 lab=az}
C {lab_pin.sym} 1280 100 0 1 {name=l43 lab=int_in}
C {lab_pin.sym} 1280 120 0 1 {name=l44 lab=int_ref}
C {lab_pin.sym} 1280 140 0 1 {name=l45 lab=int_rst}
C {lab_pin.sym} 1280 160 0 1 {name=l46 lab=done}
C {lab_pin.sym} 1280 180 0 1 {name=l47 lab=code_0}
C {lab_pin.sym} 1280 200 0 1 {name=l48 lab=code_1}
C {lab_pin.sym} 1280 220 0 1 {name=l49 lab=code_2}
C {lab_pin.sym} 1280 240 0 1 {name=l50 lab=code_3}
C {lab_pin.sym} 1280 260 0 1 {name=l51 lab=code_4}
C {lab_pin.sym} 1280 280 0 1 {name=l52 lab=code_5}
C {lab_pin.sym} 1280 300 0 1 {name=l53 lab=code_6}
C {lab_pin.sym} 1280 320 0 1 {name=l54 lab=code_7}
C {lab_pin.sym} 1280 340 0 1 {name=l55 lab=code_8}
C {lab_pin.sym} 1280 360 0 1 {name=l56 lab=code_9}
C {lab_pin.sym} 1280 380 0 1 {name=l57 lab=VDDD}
C {lab_pin.sym} 1280 400 0 1 {name=l58 lab=VSSD}
