v {xschem version=3.4.5 file_version=1.2
* itslope: generated from the cell data; do not edit
}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=X1 spiceprefix=X"
}
V {}
S {}
E {}
B 4 -60 -20 60 340 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
L 4 -80 0 -60 0 {}
T {clk} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=rst_n dir=in}
L 4 -80 20 -60 20 {}
T {rst_n} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=start dir=in}
L 4 -80 40 -60 40 {}
T {start} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=cmp dir=in}
L 4 -80 60 -60 60 {}
T {cmp} -55 55 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=az dir=out}
L 4 60 0 80 0 {}
T {az} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=int_in dir=out}
L 4 60 20 80 20 {}
T {int_in} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=int_ref dir=out}
L 4 60 40 80 40 {}
T {int_ref} 55 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=int_rst dir=out}
L 4 60 60 80 60 {}
T {int_rst} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=done dir=out}
L 4 60 80 80 80 {}
T {done} 55 75 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=code_0 dir=out}
L 4 60 100 80 100 {}
T {code_0} 55 95 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=code_1 dir=out}
L 4 60 120 80 120 {}
T {code_1} 55 115 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=code_2 dir=out}
L 4 60 140 80 140 {}
T {code_2} 55 135 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=code_3 dir=out}
L 4 60 160 80 160 {}
T {code_3} 55 155 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=code_4 dir=out}
L 4 60 180 80 180 {}
T {code_4} 55 175 0 1 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=code_5 dir=out}
L 4 60 200 80 200 {}
T {code_5} 55 195 0 1 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=code_6 dir=out}
L 4 60 220 80 220 {}
T {code_6} 55 215 0 1 0.15 0.15 {}
B 5 77.5 237.5 82.5 242.5 {name=code_7 dir=out}
L 4 60 240 80 240 {}
T {code_7} 55 235 0 1 0.15 0.15 {}
B 5 77.5 257.5 82.5 262.5 {name=code_8 dir=out}
L 4 60 260 80 260 {}
T {code_8} 55 255 0 1 0.15 0.15 {}
B 5 77.5 277.5 82.5 282.5 {name=code_9 dir=out}
L 4 60 280 80 280 {}
T {code_9} 55 275 0 1 0.15 0.15 {}
B 5 77.5 297.5 82.5 302.5 {name=VDDD dir=inout}
L 4 60 300 80 300 {}
T {VDDD} 55 295 0 1 0.15 0.15 {}
B 5 77.5 317.5 82.5 322.5 {name=VSSD dir=inout}
L 4 60 320 80 320 {}
T {VSSD} 55 315 0 1 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 345 0 0 0.2 0.2 {hcenter=true}
