v {xschem version=3.4.5 file_version=1.2
* itslope: control block itslope_ctrl_single8a8 from the Yosys netlist (tcl/digital/synth.tcl); do not edit, run itslope schematic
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
C {opin.sym} 2440 0 0 0 {name=p5 lab=az}
C {opin.sym} 2440 40 0 0 {name=p6 lab=ramp_rst}
C {opin.sym} 2440 80 0 0 {name=p7 lab=ramp_en}
C {opin.sym} 2440 120 0 0 {name=p8 lab=done}
C {opin.sym} 2440 160 0 0 {name=p9 lab=code_0}
C {opin.sym} 2440 200 0 0 {name=p10 lab=code_1}
C {opin.sym} 2440 240 0 0 {name=p11 lab=code_2}
C {opin.sym} 2440 280 0 0 {name=p12 lab=code_3}
C {opin.sym} 2440 320 0 0 {name=p13 lab=code_4}
C {opin.sym} 2440 360 0 0 {name=p14 lab=code_5}
C {opin.sym} 2440 400 0 0 {name=p15 lab=code_6}
C {opin.sym} 2440 440 0 0 {name=p16 lab=code_7}
C {iopin.sym} -300 -160 0 0 {name=p17 lab=VDDD}
C {iopin.sym} -300 -120 0 0 {name=p18 lab=VSSD}
C {sky130_stdcells/clkinv_1.sym} 0 40 0 0 {name=X_054_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 40 0 0 {name=l1 lab=ramp_en}
C {lab_pin.sym} 40 40 0 1 {name=l2 lab=_012_}
C {sky130_stdcells/clkinv_1.sym} 0 200 0 0 {name=X_055_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 200 0 0 {name=l3 lab=az}
C {lab_pin.sym} 40 200 0 1 {name=l4 lab=_013_}
C {sky130_stdcells/clkinv_1.sym} 0 360 0 0 {name=X_056_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 360 0 0 {name=l5 lab=code_1}
C {lab_pin.sym} 40 360 0 1 {name=l6 lab=_014_}
C {sky130_stdcells/clkinv_1.sym} 0 520 0 0 {name=X_057_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 520 0 0 {name=l7 lab=code_2}
C {lab_pin.sym} 40 520 0 1 {name=l8 lab=_015_}
C {sky130_stdcells/clkinv_1.sym} 0 680 0 0 {name=X_058_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 680 0 0 {name=l9 lab=code_4}
C {lab_pin.sym} 40 680 0 1 {name=l10 lab=_016_}
C {sky130_stdcells/clkinv_1.sym} 0 840 0 0 {name=X_059_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 840 0 0 {name=l11 lab=code_6}
C {lab_pin.sym} 40 840 0 1 {name=l12 lab=_017_}
C {sky130_stdcells/clkinv_1.sym} 0 1000 0 0 {name=X_060_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1000 0 0 {name=l13 lab=code_7}
C {lab_pin.sym} 40 1000 0 1 {name=l14 lab=_018_}
C {sky130_stdcells/nor2_1.sym} 0 1160 0 0 {name=X_061_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1140 0 0 {name=l15 lab=ramp_en}
C {lab_pin.sym} -60 1180 0 0 {name=l16 lab=az}
C {lab_pin.sym} 60 1160 0 1 {name=l17 lab=_019_}
C {sky130_stdcells/clkinv_1.sym} 340 40 0 0 {name=X_062_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 300 40 0 0 {name=l18 lab=_019_}
C {lab_pin.sym} 380 40 0 1 {name=l19 lab=_020_}
C {sky130_stdcells/nand2_1.sym} 340 200 0 0 {name=X_063_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 180 0 0 {name=l20 lab=start}
C {lab_pin.sym} 280 220 0 0 {name=l21 lab=_019_}
C {lab_pin.sym} 400 200 0 1 {name=l22 lab=_021_}
C {sky130_stdcells/nand3_1.sym} 0 1320 0 0 {name=X_064_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1280 0 0 {name=l23 lab=code_0}
C {lab_pin.sym} -60 1320 0 0 {name=l24 lab=code_1}
C {lab_pin.sym} -60 1360 0 0 {name=l25 lab=code_2}
C {lab_pin.sym} 60 1320 0 1 {name=l26 lab=_022_}
C {sky130_stdcells/or4_1.sym} 340 380 0 0 {name=X_065_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 320 0 0 {name=l27 lab=code_3}
C {lab_pin.sym} 280 360 0 0 {name=l28 lab=code_4}
C {lab_pin.sym} 280 400 0 0 {name=l29 lab=code_6}
C {lab_pin.sym} 280 440 0 0 {name=l30 lab=_022_}
C {lab_pin.sym} 400 380 0 1 {name=l31 lab=_023_}
C {sky130_stdcells/o31ai_1.sym} 680 60 0 0 {name=X_066_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 600 0 0 0 {name=l32 lab=code_5}
C {lab_pin.sym} 600 40 0 0 {name=l33 lab=code_7}
C {lab_pin.sym} 600 80 0 0 {name=l34 lab=_023_}
C {lab_pin.sym} 600 120 0 0 {name=l35 lab=az}
C {lab_pin.sym} 760 60 0 1 {name=l36 lab=_024_}
C {sky130_stdcells/nand2_1.sym} 1020 40 0 0 {name=X_067_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 20 0 0 {name=l37 lab=_021_}
C {lab_pin.sym} 960 60 0 0 {name=l38 lab=_024_}
C {lab_pin.sym} 1080 40 0 1 {name=l39 lab=_000_}
C {sky130_stdcells/and4_1.sym} 0 1500 0 0 {name=X_068_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1440 0 0 {name=l40 lab=code_0}
C {lab_pin.sym} -60 1480 0 0 {name=l41 lab=code_1}
C {lab_pin.sym} -60 1520 0 0 {name=l42 lab=code_2}
C {lab_pin.sym} -60 1560 0 0 {name=l43 lab=code_3}
C {lab_pin.sym} 60 1500 0 1 {name=l44 lab=_025_}
C {sky130_stdcells/nor2_1.sym} 340 560 0 0 {name=X_069_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 540 0 0 {name=l45 lab=_019_}
C {lab_pin.sym} 280 580 0 0 {name=l46 lab=_025_}
C {lab_pin.sym} 400 560 0 1 {name=l47 lab=_026_}
C {sky130_stdcells/nand2_1.sym} 340 720 0 0 {name=X_070_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 700 0 0 {name=l48 lab=code_4}
C {lab_pin.sym} 280 740 0 0 {name=l49 lab=_025_}
C {lab_pin.sym} 400 720 0 1 {name=l50 lab=_027_}
C {sky130_stdcells/and3_1.sym} 340 880 0 0 {name=X_071_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 840 0 0 {name=l51 lab=code_4}
C {lab_pin.sym} 280 880 0 0 {name=l52 lab=code_5}
C {lab_pin.sym} 280 920 0 0 {name=l53 lab=_025_}
C {lab_pin.sym} 400 880 0 1 {name=l54 lab=_028_}
C {sky130_stdcells/nand4_1.sym} 340 1060 0 0 {name=X_072_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 1000 0 0 {name=l55 lab=code_4}
C {lab_pin.sym} 280 1040 0 0 {name=l56 lab=code_5}
C {lab_pin.sym} 280 1080 0 0 {name=l57 lab=code_6}
C {lab_pin.sym} 280 1120 0 0 {name=l58 lab=_025_}
C {lab_pin.sym} 400 1060 0 1 {name=l59 lab=_029_}
C {sky130_stdcells/o21a_1.sym} 680 240 0 0 {name=X_073_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 600 200 0 0 {name=l60 lab=_018_}
C {lab_pin.sym} 600 240 0 0 {name=l61 lab=_029_}
C {lab_pin.sym} 600 280 0 0 {name=l62 lab=cmp}
C {lab_pin.sym} 760 240 0 1 {name=l63 lab=_030_}
C {sky130_stdcells/o21ai_0.sym} 680 400 0 0 {name=X_074_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 600 360 0 0 {name=l64 lab=_018_}
C {lab_pin.sym} 600 400 0 0 {name=l65 lab=_029_}
C {lab_pin.sym} 600 440 0 0 {name=l66 lab=cmp}
C {lab_pin.sym} 760 400 0 1 {name=l67 lab=_031_}
C {sky130_stdcells/nor2_1.sym} 680 560 0 0 {name=X_075_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 540 0 0 {name=l68 lab=start}
C {lab_pin.sym} 620 580 0 0 {name=l69 lab=_020_}
C {lab_pin.sym} 740 560 0 1 {name=l70 lab=_032_}
C {sky130_stdcells/or3_1.sym} 0 1680 0 0 {name=X_076_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1640 0 0 {name=l71 lab=ramp_en}
C {lab_pin.sym} -60 1680 0 0 {name=l72 lab=az}
C {lab_pin.sym} -60 1720 0 0 {name=l73 lab=start}
C {lab_pin.sym} 60 1680 0 1 {name=l74 lab=_033_}
C {sky130_stdcells/a31oi_1.sym} 1020 220 0 0 {name=X_077_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 160 0 0 {name=l75 lab=ramp_en}
C {lab_pin.sym} 940 200 0 0 {name=l76 lab=_013_}
C {lab_pin.sym} 940 240 0 0 {name=l77 lab=_031_}
C {lab_pin.sym} 940 280 0 0 {name=l78 lab=_032_}
C {lab_pin.sym} 1100 220 0 1 {name=l79 lab=_034_}
C {sky130_stdcells/o31ai_1.sym} 1020 420 0 0 {name=X_078_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 360 0 0 {name=l80 lab=_012_}
C {lab_pin.sym} 940 400 0 0 {name=l81 lab=az}
C {lab_pin.sym} 940 440 0 0 {name=l82 lab=_030_}
C {lab_pin.sym} 940 480 0 0 {name=l83 lab=_033_}
C {lab_pin.sym} 1100 420 0 1 {name=l84 lab=_035_}
C {sky130_stdcells/a21oi_1.sym} 1020 600 0 0 {name=X_079_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 560 0 0 {name=l85 lab=ramp_en}
C {lab_pin.sym} 940 600 0 0 {name=l86 lab=_030_}
C {lab_pin.sym} 940 640 0 0 {name=l87 lab=az}
C {lab_pin.sym} 1100 600 0 1 {name=l88 lab=_036_}
C {sky130_stdcells/o211ai_1.sym} 1020 780 0 0 {name=X_080_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 720 0 0 {name=l89 lab=az}
C {lab_pin.sym} 940 760 0 0 {name=l90 lab=_030_}
C {lab_pin.sym} 940 800 0 0 {name=l91 lab=_025_}
C {lab_pin.sym} 940 840 0 0 {name=l92 lab=_020_}
C {lab_pin.sym} 1100 780 0 1 {name=l93 lab=_037_}
C {sky130_stdcells/o21ai_0.sym} 340 1240 0 0 {name=X_081_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 1200 0 0 {name=l94 lab=_019_}
C {lab_pin.sym} 260 1240 0 0 {name=l95 lab=_025_}
C {lab_pin.sym} 260 1280 0 0 {name=l96 lab=code_4}
C {lab_pin.sym} 420 1240 0 1 {name=l97 lab=_038_}
C {sky130_stdcells/a2bb2oi_1.sym} 1700 60 0 0 {name=X_082_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1620 0 0 0 {name=l98 lab=_035_}
C {lab_pin.sym} 1620 40 0 0 {name=l99 lab=_038_}
C {lab_pin.sym} 1620 80 0 0 {name=l100 lab=_037_}
C {lab_pin.sym} 1620 120 0 0 {name=l101 lab=_016_}
C {lab_pin.sym} 1780 60 0 1 {name=l102 lab=_001_}
C {sky130_stdcells/a311oi_1.sym} 1020 1000 0 0 {name=X_083_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 920 0 0 {name=l103 lab=ramp_en}
C {lab_pin.sym} 940 960 0 0 {name=l104 lab=_013_}
C {lab_pin.sym} 940 1000 0 0 {name=l105 lab=_031_}
C {lab_pin.sym} 940 1040 0 0 {name=l106 lab=_032_}
C {lab_pin.sym} 940 1080 0 0 {name=l107 lab=_022_}
C {lab_pin.sym} 1100 1000 0 1 {name=l108 lab=_039_}
C {sky130_stdcells/or4_1.sym} 680 740 0 0 {name=X_084_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 680 0 0 {name=l109 lab=_013_}
C {lab_pin.sym} 620 720 0 0 {name=l110 lab=code_5}
C {lab_pin.sym} 620 760 0 0 {name=l111 lab=code_7}
C {lab_pin.sym} 620 800 0 0 {name=l112 lab=_023_}
C {lab_pin.sym} 740 740 0 1 {name=l113 lab=_040_}
C {sky130_stdcells/nand2_1.sym} 1020 1200 0 0 {name=X_085_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1180 0 0 {name=l114 lab=_026_}
C {lab_pin.sym} 960 1220 0 0 {name=l115 lab=_040_}
C {lab_pin.sym} 1080 1200 0 1 {name=l116 lab=_041_}
C {sky130_stdcells/a2bb2oi_1.sym} 1700 260 0 0 {name=X_086_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1620 200 0 0 {name=l117 lab=code_3}
C {lab_pin.sym} 1620 240 0 0 {name=l118 lab=_039_}
C {lab_pin.sym} 1620 280 0 0 {name=l119 lab=_041_}
C {lab_pin.sym} 1620 320 0 0 {name=l120 lab=_034_}
C {lab_pin.sym} 1780 260 0 1 {name=l121 lab=_002_}
C {sky130_stdcells/a311oi_1.sym} 1020 1400 0 0 {name=X_087_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 940 1320 0 0 {name=l122 lab=ramp_en}
C {lab_pin.sym} 940 1360 0 0 {name=l123 lab=_013_}
C {lab_pin.sym} 940 1400 0 0 {name=l124 lab=_031_}
C {lab_pin.sym} 940 1440 0 0 {name=l125 lab=_032_}
C {lab_pin.sym} 940 1480 0 0 {name=l126 lab=_029_}
C {lab_pin.sym} 1100 1400 0 1 {name=l127 lab=_042_}
C {sky130_stdcells/a31oi_1.sym} 680 940 0 0 {name=X_088_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 600 880 0 0 {name=l128 lab=code_6}
C {lab_pin.sym} 600 920 0 0 {name=l129 lab=code_7}
C {lab_pin.sym} 600 960 0 0 {name=l130 lab=_028_}
C {lab_pin.sym} 600 1000 0 0 {name=l131 lab=_019_}
C {lab_pin.sym} 760 940 0 1 {name=l132 lab=_043_}
C {sky130_stdcells/o22a_1.sym} 1700 460 0 0 {name=X_089_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1620 400 0 0 {name=l133 lab=code_7}
C {lab_pin.sym} 1620 440 0 0 {name=l134 lab=_042_}
C {lab_pin.sym} 1620 480 0 0 {name=l135 lab=_043_}
C {lab_pin.sym} 1620 520 0 0 {name=l136 lab=_035_}
C {lab_pin.sym} 1780 460 0 1 {name=l137 lab=_003_}
C {sky130_stdcells/nand2_1.sym} 1360 40 0 0 {name=X_090_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1300 20 0 0 {name=l138 lab=ramp_rst}
C {lab_pin.sym} 1300 60 0 0 {name=l139 lab=_040_}
C {lab_pin.sym} 1420 40 0 1 {name=l140 lab=_044_}
C {sky130_stdcells/nand2_1.sym} 1700 640 0 0 {name=X_091_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 620 0 0 {name=l141 lab=_021_}
C {lab_pin.sym} 1640 660 0 0 {name=l142 lab=_044_}
C {lab_pin.sym} 1760 640 0 1 {name=l143 lab=_004_}
C {sky130_stdcells/a21oi_1.sym} 340 1400 0 0 {name=X_092_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 1360 0 0 {name=l144 lab=code_0}
C {lab_pin.sym} 260 1400 0 0 {name=l145 lab=code_1}
C {lab_pin.sym} 260 1440 0 0 {name=l146 lab=_019_}
C {lab_pin.sym} 420 1400 0 1 {name=l147 lab=_045_}
C {sky130_stdcells/a311oi_1.sym} 1360 240 0 0 {name=X_093_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 160 0 0 {name=l148 lab=ramp_en}
C {lab_pin.sym} 1280 200 0 0 {name=l149 lab=_013_}
C {lab_pin.sym} 1280 240 0 0 {name=l150 lab=_031_}
C {lab_pin.sym} 1280 280 0 0 {name=l151 lab=_032_}
C {lab_pin.sym} 1280 320 0 0 {name=l152 lab=_045_}
C {lab_pin.sym} 1440 240 0 1 {name=l153 lab=_046_}
C {sky130_stdcells/nand3_1.sym} 340 1560 0 0 {name=X_094_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 1520 0 0 {name=l154 lab=code_0}
C {lab_pin.sym} 280 1560 0 0 {name=l155 lab=code_1}
C {lab_pin.sym} 280 1600 0 0 {name=l156 lab=_015_}
C {lab_pin.sym} 400 1560 0 1 {name=l157 lab=_047_}
C {sky130_stdcells/o22ai_1.sym} 1700 820 0 0 {name=X_095_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1620 760 0 0 {name=l158 lab=_015_}
C {lab_pin.sym} 1620 800 0 0 {name=l159 lab=_046_}
C {lab_pin.sym} 1620 840 0 0 {name=l160 lab=_047_}
C {lab_pin.sym} 1620 880 0 0 {name=l161 lab=_036_}
C {lab_pin.sym} 1780 820 0 1 {name=l162 lab=_005_}
C {sky130_stdcells/o311ai_0.sym} 1360 480 0 0 {name=X_096_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 400 0 0 {name=l163 lab=_012_}
C {lab_pin.sym} 1280 440 0 0 {name=l164 lab=az}
C {lab_pin.sym} 1280 480 0 0 {name=l165 lab=_030_}
C {lab_pin.sym} 1280 520 0 0 {name=l166 lab=_033_}
C {lab_pin.sym} 1280 560 0 0 {name=l167 lab=code_0}
C {lab_pin.sym} 1440 480 0 1 {name=l168 lab=_048_}
C {sky130_stdcells/a21oi_1.sym} 1700 1000 0 0 {name=X_097_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1620 960 0 0 {name=l169 lab=_014_}
C {lab_pin.sym} 1620 1000 0 0 {name=l170 lab=_048_}
C {lab_pin.sym} 1620 1040 0 0 {name=l171 lab=_046_}
C {lab_pin.sym} 1780 1000 0 1 {name=l172 lab=_006_}
C {sky130_stdcells/a32o_1.sym} 1360 720 0 0 {name=X_098_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 640 0 0 {name=l173 lab=ramp_en}
C {lab_pin.sym} 1280 680 0 0 {name=l174 lab=_013_}
C {lab_pin.sym} 1280 720 0 0 {name=l175 lab=_031_}
C {lab_pin.sym} 1280 760 0 0 {name=l176 lab=_021_}
C {lab_pin.sym} 1280 800 0 0 {name=l177 lab=done}
C {lab_pin.sym} 1440 720 0 1 {name=l178 lab=_007_}
C {sky130_stdcells/mux2i_1.sym} 1700 1160 0 0 {name=X_099_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1660 1140 0 0 {name=l179 lab=_036_}
C {lab_pin.sym} 1660 1180 0 0 {name=l180 lab=_034_}
C {lab_pin.sym} 1660 1220 0 0 {name=l181 lab=code_0}
C {lab_pin.sym} 1740 1160 0 1 {name=l182 lab=_008_}
C {sky130_stdcells/nor2_1.sym} 680 1120 0 0 {name=X_100_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 620 1100 0 0 {name=l183 lab=_019_}
C {lab_pin.sym} 620 1140 0 0 {name=l184 lab=_028_}
C {lab_pin.sym} 740 1120 0 1 {name=l185 lab=_049_}
C {sky130_stdcells/a311oi_1.sym} 1360 960 0 0 {name=X_101_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 880 0 0 {name=l186 lab=ramp_en}
C {lab_pin.sym} 1280 920 0 0 {name=l187 lab=_013_}
C {lab_pin.sym} 1280 960 0 0 {name=l188 lab=_031_}
C {lab_pin.sym} 1280 1000 0 0 {name=l189 lab=_032_}
C {lab_pin.sym} 1280 1040 0 0 {name=l190 lab=_049_}
C {lab_pin.sym} 1440 960 0 1 {name=l191 lab=_050_}
C {sky130_stdcells/o2111ai_1.sym} 1360 1200 0 0 {name=X_102_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 1120 0 0 {name=l192 lab=az}
C {lab_pin.sym} 1280 1160 0 0 {name=l193 lab=_030_}
C {lab_pin.sym} 1280 1200 0 0 {name=l194 lab=_028_}
C {lab_pin.sym} 1280 1240 0 0 {name=l195 lab=_020_}
C {lab_pin.sym} 1280 1280 0 0 {name=l196 lab=_017_}
C {lab_pin.sym} 1440 1200 0 1 {name=l197 lab=_051_}
C {sky130_stdcells/o21ai_0.sym} 1700 1340 0 0 {name=X_103_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1620 1300 0 0 {name=l198 lab=_017_}
C {lab_pin.sym} 1620 1340 0 0 {name=l199 lab=_050_}
C {lab_pin.sym} 1620 1380 0 0 {name=l200 lab=_051_}
C {lab_pin.sym} 1780 1340 0 1 {name=l201 lab=_009_}
C {sky130_stdcells/a311oi_1.sym} 1360 1440 0 0 {name=X_104_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 1360 0 0 {name=l202 lab=ramp_en}
C {lab_pin.sym} 1280 1400 0 0 {name=l203 lab=_013_}
C {lab_pin.sym} 1280 1440 0 0 {name=l204 lab=_031_}
C {lab_pin.sym} 1280 1480 0 0 {name=l205 lab=_032_}
C {lab_pin.sym} 1280 1520 0 0 {name=l206 lab=_027_}
C {lab_pin.sym} 1440 1440 0 1 {name=l207 lab=_052_}
C {sky130_stdcells/o22a_1.sym} 1700 1520 0 0 {name=X_105_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1620 1460 0 0 {name=l208 lab=_035_}
C {lab_pin.sym} 1620 1500 0 0 {name=l209 lab=_049_}
C {lab_pin.sym} 1620 1540 0 0 {name=l210 lab=_052_}
C {lab_pin.sym} 1620 1580 0 0 {name=l211 lab=code_5}
C {lab_pin.sym} 1780 1520 0 1 {name=l212 lab=_010_}
C {sky130_stdcells/nor2_1.sym} 1360 1640 0 0 {name=X_106_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1300 1620 0 0 {name=l213 lab=ramp_en}
C {lab_pin.sym} 1300 1660 0 0 {name=l214 lab=_024_}
C {lab_pin.sym} 1420 1640 0 1 {name=l215 lab=_053_}
C {sky130_stdcells/nor2_1.sym} 1700 1700 0 0 {name=X_107_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 1680 0 0 {name=l216 lab=_036_}
C {lab_pin.sym} 1640 1720 0 0 {name=l217 lab=_053_}
C {lab_pin.sym} 1760 1700 0 1 {name=l218 lab=_011_}
C {sky130_stdcells/dfrtp_1.sym} 2040 40 0 0 {name=X_108_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1950 20 0 0 {name=l219 lab=clk}
C {lab_pin.sym} 1950 40 0 0 {name=l220 lab=_008_}
C {lab_pin.sym} 1950 60 0 0 {name=l221 lab=rst_n}
C {lab_pin.sym} 2130 20 0 1 {name=l222 lab=code_0}
C {sky130_stdcells/dfrtp_1.sym} 2040 200 0 0 {name=X_109_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1950 180 0 0 {name=l223 lab=clk}
C {lab_pin.sym} 1950 200 0 0 {name=l224 lab=_006_}
C {lab_pin.sym} 1950 220 0 0 {name=l225 lab=rst_n}
C {lab_pin.sym} 2130 180 0 1 {name=l226 lab=code_1}
C {sky130_stdcells/dfrtp_1.sym} 2040 360 0 0 {name=X_110_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1950 340 0 0 {name=l227 lab=clk}
C {lab_pin.sym} 1950 360 0 0 {name=l228 lab=_005_}
C {lab_pin.sym} 1950 380 0 0 {name=l229 lab=rst_n}
C {lab_pin.sym} 2130 340 0 1 {name=l230 lab=code_2}
C {sky130_stdcells/dfrtp_1.sym} 2040 520 0 0 {name=X_111_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1950 500 0 0 {name=l231 lab=clk}
C {lab_pin.sym} 1950 520 0 0 {name=l232 lab=_002_}
C {lab_pin.sym} 1950 540 0 0 {name=l233 lab=rst_n}
C {lab_pin.sym} 2130 500 0 1 {name=l234 lab=code_3}
C {sky130_stdcells/dfrtp_1.sym} 2040 680 0 0 {name=X_112_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1950 660 0 0 {name=l235 lab=clk}
C {lab_pin.sym} 1950 680 0 0 {name=l236 lab=_001_}
C {lab_pin.sym} 1950 700 0 0 {name=l237 lab=rst_n}
C {lab_pin.sym} 2130 660 0 1 {name=l238 lab=code_4}
C {sky130_stdcells/dfrtp_1.sym} 2040 840 0 0 {name=X_113_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1950 820 0 0 {name=l239 lab=clk}
C {lab_pin.sym} 1950 840 0 0 {name=l240 lab=_010_}
C {lab_pin.sym} 1950 860 0 0 {name=l241 lab=rst_n}
C {lab_pin.sym} 2130 820 0 1 {name=l242 lab=code_5}
C {sky130_stdcells/dfrtp_1.sym} 2040 1000 0 0 {name=X_114_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1950 980 0 0 {name=l243 lab=clk}
C {lab_pin.sym} 1950 1000 0 0 {name=l244 lab=_009_}
C {lab_pin.sym} 1950 1020 0 0 {name=l245 lab=rst_n}
C {lab_pin.sym} 2130 980 0 1 {name=l246 lab=code_6}
C {sky130_stdcells/dfrtp_1.sym} 2040 1160 0 0 {name=X_115_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1950 1140 0 0 {name=l247 lab=clk}
C {lab_pin.sym} 1950 1160 0 0 {name=l248 lab=_003_}
C {lab_pin.sym} 1950 1180 0 0 {name=l249 lab=rst_n}
C {lab_pin.sym} 2130 1140 0 1 {name=l250 lab=code_7}
C {sky130_stdcells/dfrtp_1.sym} 2040 1320 0 0 {name=X_116_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1950 1300 0 0 {name=l251 lab=clk}
C {lab_pin.sym} 1950 1320 0 0 {name=l252 lab=_004_}
C {lab_pin.sym} 1950 1340 0 0 {name=l253 lab=rst_n}
C {lab_pin.sym} 2130 1300 0 1 {name=l254 lab=ramp_rst}
C {sky130_stdcells/dfrtp_1.sym} 2040 1480 0 0 {name=X_117_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1950 1460 0 0 {name=l255 lab=clk}
C {lab_pin.sym} 1950 1480 0 0 {name=l256 lab=_007_}
C {lab_pin.sym} 1950 1500 0 0 {name=l257 lab=rst_n}
C {lab_pin.sym} 2130 1460 0 1 {name=l258 lab=done}
C {sky130_stdcells/dfrtp_1.sym} 2040 1640 0 0 {name=X_118_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1950 1620 0 0 {name=l259 lab=clk}
C {lab_pin.sym} 1950 1640 0 0 {name=l260 lab=_011_}
C {lab_pin.sym} 1950 1660 0 0 {name=l261 lab=rst_n}
C {lab_pin.sym} 2130 1620 0 1 {name=l262 lab=ramp_en}
C {sky130_stdcells/dfrtp_1.sym} 2040 1800 0 0 {name=X_119_ VGND=VSSD VNB=VSSD VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1950 1780 0 0 {name=l263 lab=clk}
C {lab_pin.sym} 1950 1800 0 0 {name=l264 lab=_000_}
C {lab_pin.sym} 1950 1820 0 0 {name=l265 lab=rst_n}
C {lab_pin.sym} 2130 1780 0 1 {name=l266 lab=az}
