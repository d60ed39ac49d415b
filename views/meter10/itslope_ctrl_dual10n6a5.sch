v {xschem version=3.4.5 file_version=1.2
* itslope: control block itslope_ctrl_dual10n6a5 from the Yosys netlist (tcl/digital/synth.tcl); do not edit, run itslope schematic
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 40 0 0 {name=p2 lab=rst_n}
C {ipin.sym} -300 80 0 0 {name=p3 lab=start}
C {ipin.sym} -300 120 0 0 {name=p4 lab=cmp}
C {opin.sym} 3460 0 0 0 {name=p5 lab=az}
C {opin.sym} 3460 40 0 0 {name=p6 lab=int_in}
C {opin.sym} 3460 80 0 0 {name=p7 lab=int_ref}
C {opin.sym} 3460 120 0 0 {name=p8 lab=int_rst}
C {opin.sym} 3460 160 0 0 {name=p9 lab=done}
C {opin.sym} 3460 200 0 0 {name=p10 lab=code_0}
C {opin.sym} 3460 240 0 0 {name=p11 lab=code_1}
C {opin.sym} 3460 280 0 0 {name=p12 lab=code_2}
C {opin.sym} 3460 320 0 0 {name=p13 lab=code_3}
C {opin.sym} 3460 360 0 0 {name=p14 lab=code_4}
C {opin.sym} 3460 400 0 0 {name=p15 lab=code_5}
C {opin.sym} 3460 440 0 0 {name=p16 lab=code_6}
C {opin.sym} 3460 480 0 0 {name=p17 lab=code_7}
C {opin.sym} 3460 520 0 0 {name=p18 lab=code_8}
C {opin.sym} 3460 560 0 0 {name=p19 lab=code_9}
C {iopin.sym} -300 -160 0 0 {name=p20 lab=VDDD}
C {iopin.sym} -300 -120 0 0 {name=p21 lab=VSSD}
C {sky130_stdcells/clkinv_1.sym} 0 40 0 0 {name=X_070_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 40 0 0 {name=l1 lab=code_0}
C {lab_pin.sym} 40 40 0 1 {name=l2 lab=_016_}
C {sky130_stdcells/clkinv_1.sym} 0 200 0 0 {name=X_071_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 200 0 0 {name=l3 lab=code_2}
C {lab_pin.sym} 40 200 0 1 {name=l4 lab=_017_}
C {sky130_stdcells/clkinv_1.sym} 0 360 0 0 {name=X_072_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 360 0 0 {name=l5 lab=code_6}
C {lab_pin.sym} 40 360 0 1 {name=l6 lab=_018_}
C {sky130_stdcells/clkinv_1.sym} 0 520 0 0 {name=X_073_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 520 0 0 {name=l7 lab=code_7}
C {lab_pin.sym} 40 520 0 1 {name=l8 lab=_019_}
C {sky130_stdcells/clkinv_1.sym} 0 680 0 0 {name=X_074_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 680 0 0 {name=l9 lab=code_8}
C {lab_pin.sym} 40 680 0 1 {name=l10 lab=_020_}
C {sky130_stdcells/clkinv_1.sym} 0 840 0 0 {name=X_075_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 840 0 0 {name=l11 lab=int_in}
C {lab_pin.sym} 40 840 0 1 {name=l12 lab=_021_}
C {sky130_stdcells/clkinv_1.sym} 0 1000 0 0 {name=X_076_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1000 0 0 {name=l13 lab=int_ref}
C {lab_pin.sym} 40 1000 0 1 {name=l14 lab=_022_}
C {sky130_stdcells/clkinv_1.sym} 0 1160 0 0 {name=X_077_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1160 0 0 {name=l15 lab=code_9}
C {lab_pin.sym} 40 1160 0 1 {name=l16 lab=_023_}
C {sky130_stdcells/nor2_1.sym} 340 40 0 0 {name=X_078_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 20 0 0 {name=l17 lab=code_1}
C {lab_pin.sym} 280 60 0 0 {name=l18 lab=code_0}
C {lab_pin.sym} 400 40 0 1 {name=l19 lab=_024_}
C {sky130_stdcells/or4b_1.sym} 340 220 0 0 {name=X_079_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 160 0 0 {name=l20 lab=code_3}
C {lab_pin.sym} 280 200 0 0 {name=l21 lab=code_8}
C {lab_pin.sym} 280 240 0 0 {name=l22 lab=code_9}
C {lab_pin.sym} 280 280 0 0 {name=l23 lab=code_2}
C {lab_pin.sym} 400 220 0 1 {name=l24 lab=_025_}
C {sky130_stdcells/or4_1.sym} 340 420 0 0 {name=X_080_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 360 0 0 {name=l25 lab=code_4}
C {lab_pin.sym} 280 400 0 0 {name=l26 lab=code_5}
C {lab_pin.sym} 280 440 0 0 {name=l27 lab=code_6}
C {lab_pin.sym} 280 480 0 0 {name=l28 lab=code_7}
C {lab_pin.sym} 400 420 0 1 {name=l29 lab=_026_}
C {sky130_stdcells/nor2_1.sym} 680 40 0 0 {name=X_081_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 20 0 0 {name=l30 lab=_025_}
C {lab_pin.sym} 620 60 0 0 {name=l31 lab=_026_}
C {lab_pin.sym} 740 40 0 1 {name=l32 lab=_027_}
C {sky130_stdcells/nand2_1.sym} 1020 40 0 0 {name=X_082_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 20 0 0 {name=l33 lab=_024_}
C {lab_pin.sym} 960 60 0 0 {name=l34 lab=_027_}
C {lab_pin.sym} 1080 40 0 1 {name=l35 lab=_028_}
C {sky130_stdcells/nand2_1.sym} 1360 40 0 0 {name=X_083_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1300 20 0 0 {name=l36 lab=az}
C {lab_pin.sym} 1300 60 0 0 {name=l37 lab=_028_}
C {lab_pin.sym} 1420 40 0 1 {name=l38 lab=_029_}
C {sky130_stdcells/nor2_1.sym} 340 600 0 0 {name=X_084_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 580 0 0 {name=l39 lab=az}
C {lab_pin.sym} 280 620 0 0 {name=l40 lab=int_in}
C {lab_pin.sym} 400 600 0 1 {name=l41 lab=_030_}
C {sky130_stdcells/nor3_1.sym} 340 760 0 0 {name=X_085_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 720 0 0 {name=l42 lab=az}
C {lab_pin.sym} 280 760 0 0 {name=l43 lab=int_in}
C {lab_pin.sym} 280 800 0 0 {name=l44 lab=int_ref}
C {lab_pin.sym} 400 760 0 1 {name=l45 lab=_031_}
C {sky130_stdcells/nand2_1.sym} 680 200 0 0 {name=X_086_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 180 0 0 {name=l46 lab=_022_}
C {lab_pin.sym} 620 220 0 0 {name=l47 lab=_030_}
C {lab_pin.sym} 740 200 0 1 {name=l48 lab=_032_}
C {sky130_stdcells/nand2_1.sym} 680 360 0 0 {name=X_087_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 340 0 0 {name=l49 lab=start}
C {lab_pin.sym} 620 380 0 0 {name=l50 lab=_031_}
C {lab_pin.sym} 740 360 0 1 {name=l51 lab=_033_}
C {sky130_stdcells/nand2_1.sym} 2040 40 0 0 {name=X_088_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1980 20 0 0 {name=l52 lab=_029_}
C {lab_pin.sym} 1980 60 0 0 {name=l53 lab=_033_}
C {lab_pin.sym} 2100 40 0 1 {name=l54 lab=_000_}
C {sky130_stdcells/nand2_1.sym} 340 920 0 0 {name=X_089_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 900 0 0 {name=l55 lab=code_1}
C {lab_pin.sym} 280 940 0 0 {name=l56 lab=code_0}
C {lab_pin.sym} 400 920 0 1 {name=l57 lab=_034_}
C {sky130_stdcells/and4_1.sym} 340 1100 0 0 {name=X_090_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 1040 0 0 {name=l58 lab=code_1}
C {lab_pin.sym} 280 1080 0 0 {name=l59 lab=code_0}
C {lab_pin.sym} 280 1120 0 0 {name=l60 lab=code_2}
C {lab_pin.sym} 280 1160 0 0 {name=l61 lab=code_3}
C {lab_pin.sym} 400 1100 0 1 {name=l62 lab=_035_}
C {sky130_stdcells/nand2_1.sym} 680 520 0 0 {name=X_091_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 500 0 0 {name=l63 lab=code_4}
C {lab_pin.sym} 620 540 0 0 {name=l64 lab=_035_}
C {lab_pin.sym} 740 520 0 1 {name=l65 lab=_036_}
C {sky130_stdcells/and3_1.sym} 680 680 0 0 {name=X_092_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 640 0 0 {name=l66 lab=code_4}
C {lab_pin.sym} 620 680 0 0 {name=l67 lab=code_5}
C {lab_pin.sym} 620 720 0 0 {name=l68 lab=_035_}
C {lab_pin.sym} 740 680 0 1 {name=l69 lab=_037_}
C {sky130_stdcells/and2_0.sym} 1020 200 0 0 {name=X_093_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 180 0 0 {name=l70 lab=code_6}
C {lab_pin.sym} 960 220 0 0 {name=l71 lab=_037_}
C {lab_pin.sym} 1080 200 0 1 {name=l72 lab=_038_}
C {sky130_stdcells/nand4_1.sym} 680 860 0 0 {name=X_094_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 800 0 0 {name=l73 lab=code_4}
C {lab_pin.sym} 620 840 0 0 {name=l74 lab=code_5}
C {lab_pin.sym} 620 880 0 0 {name=l75 lab=code_6}
C {lab_pin.sym} 620 920 0 0 {name=l76 lab=_035_}
C {lab_pin.sym} 740 860 0 1 {name=l77 lab=_039_}
C {sky130_stdcells/nor3_1.sym} 1020 360 0 0 {name=X_095_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 320 0 0 {name=l78 lab=_019_}
C {lab_pin.sym} 960 360 0 0 {name=l79 lab=_020_}
C {lab_pin.sym} 960 400 0 0 {name=l80 lab=_039_}
C {lab_pin.sym} 1080 360 0 1 {name=l81 lab=_040_}
C {sky130_stdcells/o41a_1.sym} 1020 560 0 0 {name=X_096_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 480 0 0 {name=l82 lab=_019_}
C {lab_pin.sym} 940 520 0 0 {name=l83 lab=_020_}
C {lab_pin.sym} 940 560 0 0 {name=l84 lab=_023_}
C {lab_pin.sym} 940 600 0 0 {name=l85 lab=_039_}
C {lab_pin.sym} 940 640 0 0 {name=l86 lab=cmp}
C {lab_pin.sym} 1100 560 0 1 {name=l87 lab=_041_}
C {sky130_stdcells/o41ai_1.sym} 1020 800 0 0 {name=X_097_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 720 0 0 {name=l88 lab=_019_}
C {lab_pin.sym} 940 760 0 0 {name=l89 lab=_020_}
C {lab_pin.sym} 940 800 0 0 {name=l90 lab=_023_}
C {lab_pin.sym} 940 840 0 0 {name=l91 lab=_039_}
C {lab_pin.sym} 940 880 0 0 {name=l92 lab=cmp}
C {lab_pin.sym} 1100 800 0 1 {name=l93 lab=_042_}
C {sky130_stdcells/nor3_1.sym} 680 1040 0 0 {name=X_098_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 1000 0 0 {name=l94 lab=az}
C {lab_pin.sym} 620 1040 0 0 {name=l95 lab=int_in}
C {lab_pin.sym} 620 1080 0 0 {name=l96 lab=_022_}
C {lab_pin.sym} 740 1040 0 1 {name=l97 lab=_043_}
C {sky130_stdcells/nand2_1.sym} 680 1200 0 0 {name=X_099_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 1180 0 0 {name=l98 lab=int_ref}
C {lab_pin.sym} 620 1220 0 0 {name=l99 lab=_030_}
C {lab_pin.sym} 740 1200 0 1 {name=l100 lab=_044_}
C {sky130_stdcells/nor2_1.sym} 1020 1000 0 0 {name=X_100_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 980 0 0 {name=l101 lab=start}
C {lab_pin.sym} 960 1020 0 0 {name=l102 lab=_032_}
C {lab_pin.sym} 1080 1000 0 1 {name=l103 lab=_045_}
C {sky130_stdcells/nand2b_1.sym} 680 1360 0 0 {name=X_101_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 1340 0 0 {name=l104 lab=start}
C {lab_pin.sym} 620 1380 0 0 {name=l105 lab=_031_}
C {lab_pin.sym} 740 1360 0 1 {name=l106 lab=_046_}
C {sky130_stdcells/a21oi_1.sym} 1360 200 0 0 {name=X_102_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 160 0 0 {name=l107 lab=_042_}
C {lab_pin.sym} 1280 200 0 0 {name=l108 lab=_043_}
C {lab_pin.sym} 1280 240 0 0 {name=l109 lab=_045_}
C {lab_pin.sym} 1440 200 0 1 {name=l110 lab=_047_}
C {sky130_stdcells/o2111ai_1.sym} 1360 400 0 0 {name=X_103_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 320 0 0 {name=l111 lab=_041_}
C {lab_pin.sym} 1280 360 0 0 {name=l112 lab=_044_}
C {lab_pin.sym} 1280 400 0 0 {name=l113 lab=_046_}
C {lab_pin.sym} 1280 440 0 0 {name=l114 lab=_038_}
C {lab_pin.sym} 1280 480 0 0 {name=l115 lab=code_7}
C {lab_pin.sym} 1440 400 0 1 {name=l116 lab=_048_}
C {sky130_stdcells/o221a_1.sym} 1360 640 0 0 {name=X_104_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 560 0 0 {name=l117 lab=_031_}
C {lab_pin.sym} 1280 600 0 0 {name=l118 lab=_040_}
C {lab_pin.sym} 1280 640 0 0 {name=l119 lab=_041_}
C {lab_pin.sym} 1280 680 0 0 {name=l120 lab=_044_}
C {lab_pin.sym} 1280 720 0 0 {name=l121 lab=_046_}
C {lab_pin.sym} 1440 640 0 1 {name=l122 lab=_049_}
C {sky130_stdcells/a21oi_1.sym} 2040 200 0 0 {name=X_105_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 160 0 0 {name=l123 lab=_020_}
C {lab_pin.sym} 1960 200 0 0 {name=l124 lab=_048_}
C {lab_pin.sym} 1960 240 0 0 {name=l125 lab=_049_}
C {lab_pin.sym} 2120 200 0 1 {name=l126 lab=_001_}
C {sky130_stdcells/o21ai_0.sym} 1360 840 0 0 {name=X_106_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 800 0 0 {name=l127 lab=_022_}
C {lab_pin.sym} 1280 840 0 0 {name=l128 lab=_042_}
C {lab_pin.sym} 1280 880 0 0 {name=l129 lab=_030_}
C {lab_pin.sym} 1440 840 0 1 {name=l130 lab=_050_}
C {sky130_stdcells/o221ai_1.sym} 1360 1040 0 0 {name=X_107_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 960 0 0 {name=l131 lab=_031_}
C {lab_pin.sym} 1280 1000 0 0 {name=l132 lab=_038_}
C {lab_pin.sym} 1280 1040 0 0 {name=l133 lab=_041_}
C {lab_pin.sym} 1280 1080 0 0 {name=l134 lab=_044_}
C {lab_pin.sym} 1280 1120 0 0 {name=l135 lab=_046_}
C {lab_pin.sym} 1440 1040 0 1 {name=l136 lab=_051_}
C {sky130_stdcells/nor2_1.sym} 1020 1160 0 0 {name=X_108_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1140 0 0 {name=l137 lab=code_7}
C {lab_pin.sym} 960 1180 0 0 {name=l138 lab=_039_}
C {lab_pin.sym} 1080 1160 0 1 {name=l139 lab=_052_}
C {sky130_stdcells/a22o_1.sym} 2040 380 0 0 {name=X_109_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 320 0 0 {name=l140 lab=code_7}
C {lab_pin.sym} 1960 360 0 0 {name=l141 lab=_051_}
C {lab_pin.sym} 1960 400 0 0 {name=l142 lab=_052_}
C {lab_pin.sym} 1960 440 0 0 {name=l143 lab=_050_}
C {lab_pin.sym} 2120 380 0 1 {name=l144 lab=_002_}
C {sky130_stdcells/o211ai_1.sym} 1360 1260 0 0 {name=X_110_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 1200 0 0 {name=l145 lab=_041_}
C {lab_pin.sym} 1280 1240 0 0 {name=l146 lab=_044_}
C {lab_pin.sym} 1280 1280 0 0 {name=l147 lab=_046_}
C {lab_pin.sym} 1280 1320 0 0 {name=l148 lab=_037_}
C {lab_pin.sym} 1440 1260 0 1 {name=l149 lab=_053_}
C {sky130_stdcells/a21boi_0.sym} 2040 560 0 0 {name=X_111_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 520 0 0 {name=l150 lab=_018_}
C {lab_pin.sym} 1960 560 0 0 {name=l151 lab=_053_}
C {lab_pin.sym} 1960 600 0 0 {name=l152 lab=_051_}
C {lab_pin.sym} 2120 560 0 1 {name=l153 lab=_003_}
C {sky130_stdcells/a211oi_1.sym} 1360 1460 0 0 {name=X_112_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 1400 0 0 {name=l154 lab=_042_}
C {lab_pin.sym} 1280 1440 0 0 {name=l155 lab=_043_}
C {lab_pin.sym} 1280 1480 0 0 {name=l156 lab=_045_}
C {lab_pin.sym} 1280 1520 0 0 {name=l157 lab=_036_}
C {lab_pin.sym} 1440 1460 0 1 {name=l158 lab=_054_}
C {sky130_stdcells/or2_0.sym} 1020 1320 0 0 {name=X_113_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1300 0 0 {name=l159 lab=_031_}
C {lab_pin.sym} 960 1340 0 0 {name=l160 lab=_037_}
C {lab_pin.sym} 1080 1320 0 1 {name=l161 lab=_055_}
C {sky130_stdcells/a2bb2oi_1.sym} 2040 740 0 0 {name=X_114_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 680 0 0 {name=l162 lab=code_5}
C {lab_pin.sym} 1960 720 0 0 {name=l163 lab=_054_}
C {lab_pin.sym} 1960 760 0 0 {name=l164 lab=_055_}
C {lab_pin.sym} 1960 800 0 0 {name=l165 lab=_047_}
C {lab_pin.sym} 2120 740 0 1 {name=l166 lab=_004_}
C {sky130_stdcells/o221ai_1.sym} 1360 1680 0 0 {name=X_115_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 1600 0 0 {name=l167 lab=_031_}
C {lab_pin.sym} 1280 1640 0 0 {name=l168 lab=_035_}
C {lab_pin.sym} 1280 1680 0 0 {name=l169 lab=_041_}
C {lab_pin.sym} 1280 1720 0 0 {name=l170 lab=_044_}
C {lab_pin.sym} 1280 1760 0 0 {name=l171 lab=_046_}
C {lab_pin.sym} 1440 1680 0 1 {name=l172 lab=_056_}
C {sky130_stdcells/nor2b_1.sym} 680 1520 0 0 {name=X_116_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 1500 0 0 {name=l173 lab=code_4}
C {lab_pin.sym} 620 1540 0 0 {name=l174 lab=_035_}
C {lab_pin.sym} 740 1520 0 1 {name=l175 lab=_057_}
C {sky130_stdcells/a22o_1.sym} 2040 940 0 0 {name=X_117_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 880 0 0 {name=l176 lab=code_4}
C {lab_pin.sym} 1960 920 0 0 {name=l177 lab=_056_}
C {lab_pin.sym} 1960 960 0 0 {name=l178 lab=_057_}
C {lab_pin.sym} 1960 1000 0 0 {name=l179 lab=_050_}
C {lab_pin.sym} 2120 940 0 1 {name=l180 lab=_005_}
C {sky130_stdcells/nand3_1.sym} 1020 1480 0 0 {name=X_118_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1440 0 0 {name=l181 lab=az}
C {lab_pin.sym} 960 1480 0 0 {name=l182 lab=_024_}
C {lab_pin.sym} 960 1520 0 0 {name=l183 lab=_027_}
C {lab_pin.sym} 1080 1480 0 1 {name=l184 lab=_058_}
C {sky130_stdcells/nand2_1.sym} 1360 1880 0 0 {name=X_119_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1300 1860 0 0 {name=l185 lab=int_rst}
C {lab_pin.sym} 1300 1900 0 0 {name=l186 lab=_058_}
C {lab_pin.sym} 1420 1880 0 1 {name=l187 lab=_059_}
C {sky130_stdcells/nand2_1.sym} 2040 1120 0 0 {name=X_120_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1980 1100 0 0 {name=l188 lab=_033_}
C {lab_pin.sym} 1980 1140 0 0 {name=l189 lab=_059_}
C {lab_pin.sym} 2100 1120 0 1 {name=l190 lab=_006_}
C {sky130_stdcells/a2111oi_0.sym} 1700 80 0 0 {name=X_121_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1620 0 0 0 {name=l191 lab=_042_}
C {lab_pin.sym} 1620 40 0 0 {name=l192 lab=_043_}
C {lab_pin.sym} 1620 80 0 0 {name=l193 lab=_045_}
C {lab_pin.sym} 1620 120 0 0 {name=l194 lab=_034_}
C {lab_pin.sym} 1620 160 0 0 {name=l195 lab=_017_}
C {lab_pin.sym} 1780 80 0 1 {name=l196 lab=_060_}
C {sky130_stdcells/o21a_1.sym} 2380 40 0 0 {name=X_122_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2300 0 0 0 {name=l197 lab=code_3}
C {lab_pin.sym} 2300 40 0 0 {name=l198 lab=_060_}
C {lab_pin.sym} 2300 80 0 0 {name=l199 lab=_056_}
C {lab_pin.sym} 2460 40 0 1 {name=l200 lab=_007_}
C {sky130_stdcells/nor2_1.sym} 340 1280 0 0 {name=X_123_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 1260 0 0 {name=l201 lab=az}
C {lab_pin.sym} 280 1300 0 0 {name=l202 lab=code_1}
C {lab_pin.sym} 400 1280 0 1 {name=l203 lab=_061_}
C {sky130_stdcells/nor4b_1.sym} 680 1700 0 0 {name=X_124_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 1640 0 0 {name=l204 lab=_016_}
C {lab_pin.sym} 620 1680 0 0 {name=l205 lab=_025_}
C {lab_pin.sym} 620 1720 0 0 {name=l206 lab=_026_}
C {lab_pin.sym} 620 1760 0 0 {name=l207 lab=_061_}
C {lab_pin.sym} 740 1700 0 1 {name=l208 lab=_062_}
C {sky130_stdcells/a21oi_1.sym} 1700 280 0 0 {name=X_125_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1620 240 0 0 {name=l209 lab=_021_}
C {lab_pin.sym} 1620 280 0 0 {name=l210 lab=_058_}
C {lab_pin.sym} 1620 320 0 0 {name=l211 lab=_062_}
C {lab_pin.sym} 1780 280 0 1 {name=l212 lab=_008_}
C {sky130_stdcells/o21ai_0.sym} 1700 440 0 0 {name=X_126_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1620 400 0 0 {name=l213 lab=_030_}
C {lab_pin.sym} 1620 440 0 0 {name=l214 lab=_062_}
C {lab_pin.sym} 1620 480 0 0 {name=l215 lab=_042_}
C {lab_pin.sym} 1780 440 0 1 {name=l216 lab=_063_}
C {sky130_stdcells/a22o_1.sym} 2380 220 0 0 {name=X_127_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2300 160 0 0 {name=l217 lab=int_in}
C {lab_pin.sym} 2300 200 0 0 {name=l218 lab=_062_}
C {lab_pin.sym} 2300 240 0 0 {name=l219 lab=_063_}
C {lab_pin.sym} 2300 280 0 0 {name=l220 lab=int_ref}
C {lab_pin.sym} 2460 220 0 1 {name=l221 lab=_009_}
C {sky130_stdcells/a211o_1.sym} 1700 620 0 0 {name=X_128_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1620 560 0 0 {name=l222 lab=_042_}
C {lab_pin.sym} 1620 600 0 0 {name=l223 lab=_043_}
C {lab_pin.sym} 1620 640 0 0 {name=l224 lab=_045_}
C {lab_pin.sym} 1620 680 0 0 {name=l225 lab=_034_}
C {lab_pin.sym} 1780 620 0 1 {name=l226 lab=_064_}
C {sky130_stdcells/o22ai_1.sym} 1020 1660 0 0 {name=X_129_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 1600 0 0 {name=l227 lab=int_in}
C {lab_pin.sym} 940 1640 0 0 {name=l228 lab=_022_}
C {lab_pin.sym} 940 1680 0 0 {name=l229 lab=_030_}
C {lab_pin.sym} 940 1720 0 0 {name=l230 lab=_062_}
C {lab_pin.sym} 1100 1660 0 1 {name=l231 lab=_065_}
C {sky130_stdcells/nand2_1.sym} 1700 800 0 0 {name=X_130_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 780 0 0 {name=l232 lab=_058_}
C {lab_pin.sym} 1640 820 0 0 {name=l233 lab=_065_}
C {lab_pin.sym} 1760 800 0 1 {name=l234 lab=_066_}
C {sky130_stdcells/a221oi_1.sym} 2380 440 0 0 {name=X_131_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2300 360 0 0 {name=l235 lab=_017_}
C {lab_pin.sym} 2300 400 0 0 {name=l236 lab=_064_}
C {lab_pin.sym} 2300 440 0 0 {name=l237 lab=_066_}
C {lab_pin.sym} 2300 480 0 0 {name=l238 lab=_047_}
C {lab_pin.sym} 2300 520 0 0 {name=l239 lab=_060_}
C {lab_pin.sym} 2460 440 0 1 {name=l240 lab=_010_}
C {sky130_stdcells/o2111ai_1.sym} 1700 1000 0 0 {name=X_132_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1620 920 0 0 {name=l241 lab=_041_}
C {lab_pin.sym} 1620 960 0 0 {name=l242 lab=_044_}
C {lab_pin.sym} 1620 1000 0 0 {name=l243 lab=_023_}
C {lab_pin.sym} 1620 1040 0 0 {name=l244 lab=_032_}
C {lab_pin.sym} 1620 1080 0 0 {name=l245 lab=_040_}
C {lab_pin.sym} 1780 1000 0 1 {name=l246 lab=_067_}
C {sky130_stdcells/o21ai_0.sym} 2380 640 0 0 {name=X_133_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2300 600 0 0 {name=l247 lab=_023_}
C {lab_pin.sym} 2300 640 0 0 {name=l248 lab=_049_}
C {lab_pin.sym} 2300 680 0 0 {name=l249 lab=_067_}
C {lab_pin.sym} 2460 640 0 1 {name=l250 lab=_011_}
C {sky130_stdcells/and3b_1.sym} 1700 1200 0 0 {name=X_134_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 1160 0 0 {name=l251 lab=_024_}
C {lab_pin.sym} 1640 1200 0 0 {name=l252 lab=_034_}
C {lab_pin.sym} 1640 1240 0 0 {name=l253 lab=_065_}
C {lab_pin.sym} 1760 1200 0 1 {name=l254 lab=_068_}
C {sky130_stdcells/mux2_1.sym} 2380 800 0 0 {name=X_135_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2340 780 0 0 {name=l255 lab=code_1}
C {lab_pin.sym} 2340 820 0 0 {name=l256 lab=_068_}
C {lab_pin.sym} 2340 860 0 0 {name=l257 lab=_047_}
C {lab_pin.sym} 2420 800 0 1 {name=l258 lab=_012_}
C {sky130_stdcells/o211ai_1.sym} 1700 1380 0 0 {name=X_136_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1620 1320 0 0 {name=l259 lab=_041_}
C {lab_pin.sym} 1620 1360 0 0 {name=l260 lab=_044_}
C {lab_pin.sym} 1620 1400 0 0 {name=l261 lab=_058_}
C {lab_pin.sym} 1620 1440 0 0 {name=l262 lab=_032_}
C {lab_pin.sym} 1780 1380 0 1 {name=l263 lab=_069_}
C {sky130_stdcells/mux2i_1.sym} 2380 980 0 0 {name=X_137_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2340 960 0 0 {name=l264 lab=_047_}
C {lab_pin.sym} 2340 1000 0 0 {name=l265 lab=_069_}
C {lab_pin.sym} 2340 1040 0 0 {name=l266 lab=_016_}
C {lab_pin.sym} 2420 980 0 1 {name=l267 lab=_013_}
C {sky130_stdcells/nand2_1.sym} 1020 1840 0 0 {name=X_138_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1820 0 0 {name=l268 lab=done}
C {lab_pin.sym} 960 1860 0 0 {name=l269 lab=_033_}
C {lab_pin.sym} 1080 1840 0 1 {name=l270 lab=_015_}
C {sky130_stdcells/o21ai_0.sym} 1700 1560 0 0 {name=X_139_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1620 1520 0 0 {name=l271 lab=_041_}
C {lab_pin.sym} 1620 1560 0 0 {name=l272 lab=_044_}
C {lab_pin.sym} 1620 1600 0 0 {name=l273 lab=_015_}
C {lab_pin.sym} 1780 1560 0 1 {name=l274 lab=_014_}
C {sky130_stdcells/dfrtp_1.sym} 2720 40 0 0 {name=X_140_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2630 20 0 0 {name=l275 lab=clk}
C {lab_pin.sym} 2630 40 0 0 {name=l276 lab=_006_}
C {lab_pin.sym} 2630 60 0 0 {name=l277 lab=rst_n}
C {lab_pin.sym} 2810 20 0 1 {name=l278 lab=int_rst}
C {sky130_stdcells/dfrtp_1.sym} 2720 200 0 0 {name=X_141_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2630 180 0 0 {name=l279 lab=clk}
C {lab_pin.sym} 2630 200 0 0 {name=l280 lab=_009_}
C {lab_pin.sym} 2630 220 0 0 {name=l281 lab=rst_n}
C {lab_pin.sym} 2810 180 0 1 {name=l282 lab=int_ref}
C {sky130_stdcells/dfrtp_1.sym} 2720 360 0 0 {name=X_142_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2630 340 0 0 {name=l283 lab=clk}
C {lab_pin.sym} 2630 360 0 0 {name=l284 lab=_008_}
C {lab_pin.sym} 2630 380 0 0 {name=l285 lab=rst_n}
C {lab_pin.sym} 2810 340 0 1 {name=l286 lab=int_in}
C {sky130_stdcells/dfrtp_1.sym} 2720 520 0 0 {name=X_143_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2630 500 0 0 {name=l287 lab=clk}
C {lab_pin.sym} 2630 520 0 0 {name=l288 lab=_013_}
C {lab_pin.sym} 2630 540 0 0 {name=l289 lab=rst_n}
C {lab_pin.sym} 2810 500 0 1 {name=l290 lab=code_0}
C {sky130_stdcells/dfrtp_1.sym} 2720 680 0 0 {name=X_144_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2630 660 0 0 {name=l291 lab=clk}
C {lab_pin.sym} 2630 680 0 0 {name=l292 lab=_012_}
C {lab_pin.sym} 2630 700 0 0 {name=l293 lab=rst_n}
C {lab_pin.sym} 2810 660 0 1 {name=l294 lab=code_1}
C {sky130_stdcells/dfrtp_1.sym} 2720 840 0 0 {name=X_145_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2630 820 0 0 {name=l295 lab=clk}
C {lab_pin.sym} 2630 840 0 0 {name=l296 lab=_010_}
C {lab_pin.sym} 2630 860 0 0 {name=l297 lab=rst_n}
C {lab_pin.sym} 2810 820 0 1 {name=l298 lab=code_2}
C {sky130_stdcells/dfrtp_1.sym} 2720 1000 0 0 {name=X_146_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2630 980 0 0 {name=l299 lab=clk}
C {lab_pin.sym} 2630 1000 0 0 {name=l300 lab=_007_}
C {lab_pin.sym} 2630 1020 0 0 {name=l301 lab=rst_n}
C {lab_pin.sym} 2810 980 0 1 {name=l302 lab=code_3}
C {sky130_stdcells/dfrtp_1.sym} 2720 1160 0 0 {name=X_147_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2630 1140 0 0 {name=l303 lab=clk}
C {lab_pin.sym} 2630 1160 0 0 {name=l304 lab=_005_}
C {lab_pin.sym} 2630 1180 0 0 {name=l305 lab=rst_n}
C {lab_pin.sym} 2810 1140 0 1 {name=l306 lab=code_4}
C {sky130_stdcells/dfrtp_1.sym} 3060 40 0 0 {name=X_148_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2970 20 0 0 {name=l307 lab=clk}
C {lab_pin.sym} 2970 40 0 0 {name=l308 lab=_004_}
C {lab_pin.sym} 2970 60 0 0 {name=l309 lab=rst_n}
C {lab_pin.sym} 3150 20 0 1 {name=l310 lab=code_5}
C {sky130_stdcells/dfrtp_1.sym} 3060 200 0 0 {name=X_149_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2970 180 0 0 {name=l311 lab=clk}
C {lab_pin.sym} 2970 200 0 0 {name=l312 lab=_003_}
C {lab_pin.sym} 2970 220 0 0 {name=l313 lab=rst_n}
C {lab_pin.sym} 3150 180 0 1 {name=l314 lab=code_6}
C {sky130_stdcells/dfrtp_1.sym} 3060 360 0 0 {name=X_150_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2970 340 0 0 {name=l315 lab=clk}
C {lab_pin.sym} 2970 360 0 0 {name=l316 lab=_002_}
C {lab_pin.sym} 2970 380 0 0 {name=l317 lab=rst_n}
C {lab_pin.sym} 3150 340 0 1 {name=l318 lab=code_7}
C {sky130_stdcells/dfrtp_1.sym} 3060 520 0 0 {name=X_151_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2970 500 0 0 {name=l319 lab=clk}
C {lab_pin.sym} 2970 520 0 0 {name=l320 lab=_001_}
C {lab_pin.sym} 2970 540 0 0 {name=l321 lab=rst_n}
C {lab_pin.sym} 3150 500 0 1 {name=l322 lab=code_8}
C {sky130_stdcells/dfrtp_1.sym} 3060 680 0 0 {name=X_152_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2970 660 0 0 {name=l323 lab=clk}
C {lab_pin.sym} 2970 680 0 0 {name=l324 lab=_011_}
C {lab_pin.sym} 2970 700 0 0 {name=l325 lab=rst_n}
C {lab_pin.sym} 3150 660 0 1 {name=l326 lab=code_9}
C {sky130_stdcells/dfrtp_1.sym} 3060 840 0 0 {name=X_153_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2970 820 0 0 {name=l327 lab=clk}
C {lab_pin.sym} 2970 840 0 0 {name=l328 lab=_014_}
C {lab_pin.sym} 2970 860 0 0 {name=l329 lab=rst_n}
C {lab_pin.sym} 3150 820 0 1 {name=l330 lab=done}
C {sky130_stdcells/dfrtp_1.sym} 3060 1000 0 0 {name=X_154_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2970 980 0 0 {name=l331 lab=clk}
C {lab_pin.sym} 2970 1000 0 0 {name=l332 lab=_000_}
C {lab_pin.sym} 2970 1020 0 0 {name=l333 lab=rst_n}
C {lab_pin.sym} 3150 980 0 1 {name=l334 lab=az}
