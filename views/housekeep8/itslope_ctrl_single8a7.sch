v {xschem version=3.4.5 file_version=1.2
* itslope: control block itslope_ctrl_single8a7 from the Yosys netlist (tcl/digital/synth.tcl); do not edit, run itslope schematic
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
C {opin.sym} 2780 0 0 0 {name=p5 lab=az}
C {opin.sym} 2780 40 0 0 {name=p6 lab=ramp_rst}
C {opin.sym} 2780 80 0 0 {name=p7 lab=ramp_en}
C {opin.sym} 2780 120 0 0 {name=p8 lab=done}
C {opin.sym} 2780 160 0 0 {name=p9 lab=code_0}
C {opin.sym} 2780 200 0 0 {name=p10 lab=code_1}
C {opin.sym} 2780 240 0 0 {name=p11 lab=code_2}
C {opin.sym} 2780 280 0 0 {name=p12 lab=code_3}
C {opin.sym} 2780 320 0 0 {name=p13 lab=code_4}
C {opin.sym} 2780 360 0 0 {name=p14 lab=code_5}
C {opin.sym} 2780 400 0 0 {name=p15 lab=code_6}
C {opin.sym} 2780 440 0 0 {name=p16 lab=code_7}
C {iopin.sym} -300 -160 0 0 {name=p17 lab=VDDD}
C {iopin.sym} -300 -120 0 0 {name=p18 lab=VSSD}
C {sky130_stdcells/clkinv_1.sym} 0 40 0 0 {name=X_051_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 40 0 0 {name=l1 lab=ramp_en}
C {lab_pin.sym} 40 40 0 1 {name=l2 lab=_012_}
C {sky130_stdcells/clkinv_1.sym} 0 200 0 0 {name=X_052_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 200 0 0 {name=l3 lab=az}
C {lab_pin.sym} 40 200 0 1 {name=l4 lab=_013_}
C {sky130_stdcells/clkinv_1.sym} 0 360 0 0 {name=X_053_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 360 0 0 {name=l5 lab=code_7}
C {lab_pin.sym} 40 360 0 1 {name=l6 lab=_014_}
C {sky130_stdcells/nor2_1.sym} 0 520 0 0 {name=X_054_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 500 0 0 {name=l7 lab=ramp_en}
C {lab_pin.sym} -60 540 0 0 {name=l8 lab=az}
C {lab_pin.sym} 60 520 0 1 {name=l9 lab=_015_}
C {sky130_stdcells/nand2_1.sym} 340 40 0 0 {name=X_055_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 20 0 0 {name=l10 lab=_012_}
C {lab_pin.sym} 280 60 0 0 {name=l11 lab=_013_}
C {lab_pin.sym} 400 40 0 1 {name=l12 lab=_016_}
C {sky130_stdcells/nand2_1.sym} 340 200 0 0 {name=X_056_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 180 0 0 {name=l13 lab=start}
C {lab_pin.sym} 280 220 0 0 {name=l14 lab=_015_}
C {lab_pin.sym} 400 200 0 1 {name=l15 lab=_017_}
C {sky130_stdcells/or4_1.sym} 0 700 0 0 {name=X_057_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 640 0 0 {name=l16 lab=code_4}
C {lab_pin.sym} -60 680 0 0 {name=l17 lab=code_5}
C {lab_pin.sym} -60 720 0 0 {name=l18 lab=code_6}
C {lab_pin.sym} -60 760 0 0 {name=l19 lab=code_7}
C {lab_pin.sym} 60 700 0 1 {name=l20 lab=_018_}
C {sky130_stdcells/nand2_1.sym} 0 880 0 0 {name=X_058_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 860 0 0 {name=l21 lab=code_1}
C {lab_pin.sym} -60 900 0 0 {name=l22 lab=code_2}
C {lab_pin.sym} 60 880 0 1 {name=l23 lab=_019_}
C {sky130_stdcells/nor4_1.sym} 340 380 0 0 {name=X_059_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 320 0 0 {name=l24 lab=code_0}
C {lab_pin.sym} 280 360 0 0 {name=l25 lab=code_3}
C {lab_pin.sym} 280 400 0 0 {name=l26 lab=_018_}
C {lab_pin.sym} 280 440 0 0 {name=l27 lab=_019_}
C {lab_pin.sym} 400 380 0 1 {name=l28 lab=_020_}
C {sky130_stdcells/nand2b_1.sym} 680 40 0 0 {name=X_060_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 20 0 0 {name=l29 lab=_020_}
C {lab_pin.sym} 620 60 0 0 {name=l30 lab=az}
C {lab_pin.sym} 740 40 0 1 {name=l31 lab=_021_}
C {sky130_stdcells/nand2_1.sym} 1020 40 0 0 {name=X_061_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 20 0 0 {name=l32 lab=_017_}
C {lab_pin.sym} 960 60 0 0 {name=l33 lab=_021_}
C {lab_pin.sym} 1080 40 0 1 {name=l34 lab=_000_}
C {sky130_stdcells/nand2_1.sym} 0 1040 0 0 {name=X_062_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1020 0 0 {name=l35 lab=code_1}
C {lab_pin.sym} -60 1060 0 0 {name=l36 lab=code_0}
C {lab_pin.sym} 60 1040 0 1 {name=l37 lab=_022_}
C {sky130_stdcells/and4_1.sym} 0 1220 0 0 {name=X_063_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1160 0 0 {name=l38 lab=code_1}
C {lab_pin.sym} -60 1200 0 0 {name=l39 lab=code_0}
C {lab_pin.sym} -60 1240 0 0 {name=l40 lab=code_2}
C {lab_pin.sym} -60 1280 0 0 {name=l41 lab=code_3}
C {lab_pin.sym} 60 1220 0 1 {name=l42 lab=_023_}
C {sky130_stdcells/and4_1.sym} 340 580 0 0 {name=X_064_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 520 0 0 {name=l43 lab=code_4}
C {lab_pin.sym} 280 560 0 0 {name=l44 lab=code_5}
C {lab_pin.sym} 280 600 0 0 {name=l45 lab=code_6}
C {lab_pin.sym} 280 640 0 0 {name=l46 lab=_023_}
C {lab_pin.sym} 400 580 0 1 {name=l47 lab=_024_}
C {sky130_stdcells/nand4_1.sym} 340 780 0 0 {name=X_065_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 720 0 0 {name=l48 lab=code_4}
C {lab_pin.sym} 280 760 0 0 {name=l49 lab=code_5}
C {lab_pin.sym} 280 800 0 0 {name=l50 lab=code_6}
C {lab_pin.sym} 280 840 0 0 {name=l51 lab=_023_}
C {lab_pin.sym} 400 780 0 1 {name=l52 lab=_025_}
C {sky130_stdcells/a21boi_0.sym} 680 200 0 0 {name=X_066_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 600 160 0 0 {name=l53 lab=code_7}
C {lab_pin.sym} 600 200 0 0 {name=l54 lab=_024_}
C {lab_pin.sym} 600 240 0 0 {name=l55 lab=cmp}
C {lab_pin.sym} 760 200 0 1 {name=l56 lab=_026_}
C {sky130_stdcells/o21ai_0.sym} 680 360 0 0 {name=X_067_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 600 320 0 0 {name=l57 lab=_014_}
C {lab_pin.sym} 600 360 0 0 {name=l58 lab=_025_}
C {lab_pin.sym} 600 400 0 0 {name=l59 lab=cmp}
C {lab_pin.sym} 760 360 0 1 {name=l60 lab=_027_}
C {sky130_stdcells/or3_1.sym} 0 1400 0 0 {name=X_068_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1360 0 0 {name=l61 lab=ramp_en}
C {lab_pin.sym} -60 1400 0 0 {name=l62 lab=az}
C {lab_pin.sym} -60 1440 0 0 {name=l63 lab=start}
C {lab_pin.sym} 60 1400 0 1 {name=l64 lab=_028_}
C {sky130_stdcells/o31a_1.sym} 1020 220 0 0 {name=X_069_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 160 0 0 {name=l65 lab=_012_}
C {lab_pin.sym} 940 200 0 0 {name=l66 lab=az}
C {lab_pin.sym} 940 240 0 0 {name=l67 lab=_026_}
C {lab_pin.sym} 940 280 0 0 {name=l68 lab=_028_}
C {lab_pin.sym} 1100 220 0 1 {name=l69 lab=_029_}
C {sky130_stdcells/o31ai_1.sym} 1020 420 0 0 {name=X_070_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 360 0 0 {name=l70 lab=_012_}
C {lab_pin.sym} 940 400 0 0 {name=l71 lab=az}
C {lab_pin.sym} 940 440 0 0 {name=l72 lab=_026_}
C {lab_pin.sym} 940 480 0 0 {name=l73 lab=_028_}
C {lab_pin.sym} 1100 420 0 1 {name=l74 lab=_030_}
C {sky130_stdcells/a21oi_1.sym} 1360 40 0 0 {name=X_071_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 0 0 0 {name=l75 lab=_023_}
C {lab_pin.sym} 1280 40 0 0 {name=l76 lab=_029_}
C {lab_pin.sym} 1280 80 0 0 {name=l77 lab=code_4}
C {lab_pin.sym} 1440 40 0 1 {name=l78 lab=_031_}
C {sky130_stdcells/a21oi_1.sym} 340 960 0 0 {name=X_072_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 920 0 0 {name=l79 lab=code_4}
C {lab_pin.sym} 260 960 0 0 {name=l80 lab=_023_}
C {lab_pin.sym} 260 1000 0 0 {name=l81 lab=_015_}
C {lab_pin.sym} 420 960 0 1 {name=l82 lab=_032_}
C {sky130_stdcells/nor2_1.sym} 1360 200 0 0 {name=X_073_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1300 180 0 0 {name=l83 lab=_030_}
C {lab_pin.sym} 1300 220 0 0 {name=l84 lab=_032_}
C {lab_pin.sym} 1420 200 0 1 {name=l85 lab=_033_}
C {sky130_stdcells/nor2_1.sym} 2040 40 0 0 {name=X_074_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1980 20 0 0 {name=l86 lab=_031_}
C {lab_pin.sym} 1980 60 0 0 {name=l87 lab=_033_}
C {lab_pin.sym} 2100 40 0 1 {name=l88 lab=_001_}
C {sky130_stdcells/nand2_1.sym} 1360 360 0 0 {name=X_075_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1300 340 0 0 {name=l89 lab=code_3}
C {lab_pin.sym} 1300 380 0 0 {name=l90 lab=_030_}
C {lab_pin.sym} 1420 360 0 1 {name=l91 lab=_034_}
C {sky130_stdcells/o21ai_0.sym} 1020 600 0 0 {name=X_076_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 560 0 0 {name=l92 lab=_012_}
C {lab_pin.sym} 940 600 0 0 {name=l93 lab=_027_}
C {lab_pin.sym} 940 640 0 0 {name=l94 lab=_013_}
C {lab_pin.sym} 1100 600 0 1 {name=l95 lab=_035_}
C {sky130_stdcells/a21oi_1.sym} 1020 760 0 0 {name=X_077_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 720 0 0 {name=l96 lab=ramp_en}
C {lab_pin.sym} 940 760 0 0 {name=l97 lab=_026_}
C {lab_pin.sym} 940 800 0 0 {name=l98 lab=az}
C {lab_pin.sym} 1100 760 0 1 {name=l99 lab=_036_}
C {sky130_stdcells/a31oi_1.sym} 0 1580 0 0 {name=X_078_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -80 1520 0 0 {name=l100 lab=code_1}
C {lab_pin.sym} -80 1560 0 0 {name=l101 lab=code_0}
C {lab_pin.sym} -80 1600 0 0 {name=l102 lab=code_2}
C {lab_pin.sym} -80 1640 0 0 {name=l103 lab=code_3}
C {lab_pin.sym} 80 1580 0 1 {name=l104 lab=_037_}
C {sky130_stdcells/o31ai_1.sym} 2040 220 0 0 {name=X_079_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 160 0 0 {name=l105 lab=_023_}
C {lab_pin.sym} 1960 200 0 0 {name=l106 lab=_036_}
C {lab_pin.sym} 1960 240 0 0 {name=l107 lab=_037_}
C {lab_pin.sym} 1960 280 0 0 {name=l108 lab=_034_}
C {lab_pin.sym} 2120 220 0 1 {name=l109 lab=_002_}
C {sky130_stdcells/a21oi_1.sym} 1360 520 0 0 {name=X_080_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 480 0 0 {name=l110 lab=_024_}
C {lab_pin.sym} 1280 520 0 0 {name=l111 lab=_035_}
C {lab_pin.sym} 1280 560 0 0 {name=l112 lab=code_7}
C {lab_pin.sym} 1440 520 0 1 {name=l113 lab=_038_}
C {sky130_stdcells/a21oi_1.sym} 1360 680 0 0 {name=X_081_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 640 0 0 {name=l114 lab=_016_}
C {lab_pin.sym} 1280 680 0 0 {name=l115 lab=_025_}
C {lab_pin.sym} 1280 720 0 0 {name=l116 lab=_030_}
C {lab_pin.sym} 1440 680 0 1 {name=l117 lab=_039_}
C {sky130_stdcells/a21oi_1.sym} 2040 400 0 0 {name=X_082_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 360 0 0 {name=l118 lab=code_7}
C {lab_pin.sym} 1960 400 0 0 {name=l119 lab=_039_}
C {lab_pin.sym} 1960 440 0 0 {name=l120 lab=_038_}
C {lab_pin.sym} 2120 400 0 1 {name=l121 lab=_003_}
C {sky130_stdcells/nand2_1.sym} 680 520 0 0 {name=X_083_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 500 0 0 {name=l122 lab=az}
C {lab_pin.sym} 620 540 0 0 {name=l123 lab=_020_}
C {lab_pin.sym} 740 520 0 1 {name=l124 lab=_040_}
C {sky130_stdcells/nand2_1.sym} 1020 920 0 0 {name=X_084_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 900 0 0 {name=l125 lab=ramp_rst}
C {lab_pin.sym} 960 940 0 0 {name=l126 lab=_040_}
C {lab_pin.sym} 1080 920 0 1 {name=l127 lab=_041_}
C {sky130_stdcells/nand2_1.sym} 1360 840 0 0 {name=X_085_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1300 820 0 0 {name=l128 lab=_017_}
C {lab_pin.sym} 1300 860 0 0 {name=l129 lab=_041_}
C {lab_pin.sym} 1420 840 0 1 {name=l130 lab=_004_}
C {sky130_stdcells/nand2_1.sym} 1360 1000 0 0 {name=X_086_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1300 980 0 0 {name=l131 lab=code_2}
C {lab_pin.sym} 1300 1020 0 0 {name=l132 lab=_030_}
C {lab_pin.sym} 1420 1000 0 1 {name=l133 lab=_042_}
C {sky130_stdcells/nand3_1.sym} 1700 40 0 0 {name=X_087_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 0 0 0 {name=l134 lab=_016_}
C {lab_pin.sym} 1640 40 0 0 {name=l135 lab=_029_}
C {lab_pin.sym} 1640 80 0 0 {name=l136 lab=_040_}
C {lab_pin.sym} 1760 40 0 1 {name=l137 lab=_043_}
C {sky130_stdcells/xor2_1.sym} 340 1120 0 0 {name=X_088_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 1100 0 0 {name=l138 lab=code_2}
C {lab_pin.sym} 280 1140 0 0 {name=l139 lab=_022_}
C {lab_pin.sym} 400 1120 0 1 {name=l140 lab=_044_}
C {sky130_stdcells/o21ai_0.sym} 2040 560 0 0 {name=X_089_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 520 0 0 {name=l141 lab=_043_}
C {lab_pin.sym} 1960 560 0 0 {name=l142 lab=_044_}
C {lab_pin.sym} 1960 600 0 0 {name=l143 lab=_042_}
C {lab_pin.sym} 2120 560 0 1 {name=l144 lab=_005_}
C {sky130_stdcells/nand2_1.sym} 1700 200 0 0 {name=X_090_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 180 0 0 {name=l145 lab=code_1}
C {lab_pin.sym} 1640 220 0 0 {name=l146 lab=_030_}
C {lab_pin.sym} 1760 200 0 1 {name=l147 lab=_045_}
C {sky130_stdcells/xnor2_1.sym} 0 1760 0 0 {name=X_091_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1740 0 0 {name=l148 lab=code_1}
C {lab_pin.sym} -60 1780 0 0 {name=l149 lab=code_0}
C {lab_pin.sym} 60 1760 0 1 {name=l150 lab=_046_}
C {sky130_stdcells/o21ai_0.sym} 2040 720 0 0 {name=X_092_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 680 0 0 {name=l151 lab=_043_}
C {lab_pin.sym} 1960 720 0 0 {name=l152 lab=_046_}
C {lab_pin.sym} 1960 760 0 0 {name=l153 lab=_045_}
C {lab_pin.sym} 2120 720 0 1 {name=l154 lab=_006_}
C {sky130_stdcells/a32o_1.sym} 1020 1120 0 0 {name=X_093_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 1040 0 0 {name=l155 lab=ramp_en}
C {lab_pin.sym} 940 1080 0 0 {name=l156 lab=_013_}
C {lab_pin.sym} 940 1120 0 0 {name=l157 lab=_027_}
C {lab_pin.sym} 940 1160 0 0 {name=l158 lab=_017_}
C {lab_pin.sym} 940 1200 0 0 {name=l159 lab=done}
C {lab_pin.sym} 1100 1120 0 1 {name=l160 lab=_007_}
C {sky130_stdcells/nand2_1.sym} 1700 360 0 0 {name=X_094_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 340 0 0 {name=l161 lab=code_0}
C {lab_pin.sym} 1640 380 0 0 {name=l162 lab=_030_}
C {lab_pin.sym} 1760 360 0 1 {name=l163 lab=_047_}
C {sky130_stdcells/o21ai_0.sym} 2040 880 0 0 {name=X_095_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 840 0 0 {name=l164 lab=code_0}
C {lab_pin.sym} 1960 880 0 0 {name=l165 lab=_043_}
C {lab_pin.sym} 1960 920 0 0 {name=l166 lab=_047_}
C {lab_pin.sym} 2120 880 0 1 {name=l167 lab=_008_}
C {sky130_stdcells/a41oi_1.sym} 1700 560 0 0 {name=X_096_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1620 480 0 0 {name=l168 lab=code_4}
C {lab_pin.sym} 1620 520 0 0 {name=l169 lab=code_5}
C {lab_pin.sym} 1620 560 0 0 {name=l170 lab=_023_}
C {lab_pin.sym} 1620 600 0 0 {name=l171 lab=_029_}
C {lab_pin.sym} 1620 630 0 0 {name=l172 lab=code_6}
C {lab_pin.sym} 1780 560 0 1 {name=l173 lab=_048_}
C {sky130_stdcells/nor2_1.sym} 2040 1040 0 0 {name=X_097_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1980 1020 0 0 {name=l174 lab=_039_}
C {lab_pin.sym} 1980 1060 0 0 {name=l175 lab=_048_}
C {lab_pin.sym} 2100 1040 0 1 {name=l176 lab=_009_}
C {sky130_stdcells/a31oi_1.sym} 1700 780 0 0 {name=X_098_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1620 720 0 0 {name=l177 lab=code_4}
C {lab_pin.sym} 1620 760 0 0 {name=l178 lab=_023_}
C {lab_pin.sym} 1620 800 0 0 {name=l179 lab=_035_}
C {lab_pin.sym} 1620 840 0 0 {name=l180 lab=code_5}
C {lab_pin.sym} 1780 780 0 1 {name=l181 lab=_049_}
C {sky130_stdcells/a21oi_1.sym} 2040 1200 0 0 {name=X_099_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 1160 0 0 {name=l182 lab=code_5}
C {lab_pin.sym} 1960 1200 0 0 {name=l183 lab=_033_}
C {lab_pin.sym} 1960 1240 0 0 {name=l184 lab=_049_}
C {lab_pin.sym} 2120 1200 0 1 {name=l185 lab=_010_}
C {sky130_stdcells/nor2_1.sym} 1020 1320 0 0 {name=X_100_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1300 0 0 {name=l186 lab=ramp_en}
C {lab_pin.sym} 960 1340 0 0 {name=l187 lab=_021_}
C {lab_pin.sym} 1080 1320 0 1 {name=l188 lab=_050_}
C {sky130_stdcells/nor2_1.sym} 1700 960 0 0 {name=X_101_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 940 0 0 {name=l189 lab=_036_}
C {lab_pin.sym} 1640 980 0 0 {name=l190 lab=_050_}
C {lab_pin.sym} 1760 960 0 1 {name=l191 lab=_011_}
C {sky130_stdcells/dfrtp_1.sym} 2380 40 0 0 {name=X_102_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2290 20 0 0 {name=l192 lab=clk}
C {lab_pin.sym} 2290 40 0 0 {name=l193 lab=_008_}
C {lab_pin.sym} 2290 60 0 0 {name=l194 lab=rst_n}
C {lab_pin.sym} 2470 20 0 1 {name=l195 lab=code_0}
C {sky130_stdcells/dfrtp_1.sym} 2380 200 0 0 {name=X_103_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2290 180 0 0 {name=l196 lab=clk}
C {lab_pin.sym} 2290 200 0 0 {name=l197 lab=_006_}
C {lab_pin.sym} 2290 220 0 0 {name=l198 lab=rst_n}
C {lab_pin.sym} 2470 180 0 1 {name=l199 lab=code_1}
C {sky130_stdcells/dfrtp_1.sym} 2380 360 0 0 {name=X_104_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2290 340 0 0 {name=l200 lab=clk}
C {lab_pin.sym} 2290 360 0 0 {name=l201 lab=_005_}
C {lab_pin.sym} 2290 380 0 0 {name=l202 lab=rst_n}
C {lab_pin.sym} 2470 340 0 1 {name=l203 lab=code_2}
C {sky130_stdcells/dfrtp_1.sym} 2380 520 0 0 {name=X_105_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2290 500 0 0 {name=l204 lab=clk}
C {lab_pin.sym} 2290 520 0 0 {name=l205 lab=_002_}
C {lab_pin.sym} 2290 540 0 0 {name=l206 lab=rst_n}
C {lab_pin.sym} 2470 500 0 1 {name=l207 lab=code_3}
C {sky130_stdcells/dfrtp_1.sym} 2380 680 0 0 {name=X_106_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2290 660 0 0 {name=l208 lab=clk}
C {lab_pin.sym} 2290 680 0 0 {name=l209 lab=_001_}
C {lab_pin.sym} 2290 700 0 0 {name=l210 lab=rst_n}
C {lab_pin.sym} 2470 660 0 1 {name=l211 lab=code_4}
C {sky130_stdcells/dfrtp_1.sym} 2380 840 0 0 {name=X_107_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2290 820 0 0 {name=l212 lab=clk}
C {lab_pin.sym} 2290 840 0 0 {name=l213 lab=_010_}
C {lab_pin.sym} 2290 860 0 0 {name=l214 lab=rst_n}
C {lab_pin.sym} 2470 820 0 1 {name=l215 lab=code_5}
C {sky130_stdcells/dfrtp_1.sym} 2380 1000 0 0 {name=X_108_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2290 980 0 0 {name=l216 lab=clk}
C {lab_pin.sym} 2290 1000 0 0 {name=l217 lab=_009_}
C {lab_pin.sym} 2290 1020 0 0 {name=l218 lab=rst_n}
C {lab_pin.sym} 2470 980 0 1 {name=l219 lab=code_6}
C {sky130_stdcells/dfrtp_1.sym} 2380 1160 0 0 {name=X_109_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2290 1140 0 0 {name=l220 lab=clk}
C {lab_pin.sym} 2290 1160 0 0 {name=l221 lab=_003_}
C {lab_pin.sym} 2290 1180 0 0 {name=l222 lab=rst_n}
C {lab_pin.sym} 2470 1140 0 1 {name=l223 lab=code_7}
C {sky130_stdcells/dfrtp_1.sym} 2380 1320 0 0 {name=X_110_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2290 1300 0 0 {name=l224 lab=clk}
C {lab_pin.sym} 2290 1320 0 0 {name=l225 lab=_004_}
C {lab_pin.sym} 2290 1340 0 0 {name=l226 lab=rst_n}
C {lab_pin.sym} 2470 1300 0 1 {name=l227 lab=ramp_rst}
C {sky130_stdcells/dfrtp_1.sym} 2380 1480 0 0 {name=X_111_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2290 1460 0 0 {name=l228 lab=clk}
C {lab_pin.sym} 2290 1480 0 0 {name=l229 lab=_007_}
C {lab_pin.sym} 2290 1500 0 0 {name=l230 lab=rst_n}
C {lab_pin.sym} 2470 1460 0 1 {name=l231 lab=done}
C {sky130_stdcells/dfrtp_1.sym} 2380 1640 0 0 {name=X_112_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2290 1620 0 0 {name=l232 lab=clk}
C {lab_pin.sym} 2290 1640 0 0 {name=l233 lab=_011_}
C {lab_pin.sym} 2290 1660 0 0 {name=l234 lab=rst_n}
C {lab_pin.sym} 2470 1620 0 1 {name=l235 lab=ramp_en}
C {sky130_stdcells/dfrtp_1.sym} 2380 1800 0 0 {name=X_113_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2290 1780 0 0 {name=l236 lab=clk}
C {lab_pin.sym} 2290 1800 0 0 {name=l237 lab=_000_}
C {lab_pin.sym} 2290 1820 0 0 {name=l238 lab=rst_n}
C {lab_pin.sym} 2470 1780 0 1 {name=l239 lab=az}
