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
B 4 -60 -20 60 60 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDDA dir=inout}
L 4 60 0 80 0 {}
T {VDDA} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=VSSA dir=inout}
L 4 60 20 80 20 {}
T {VSSA} 55 15 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=INP dir=in}
L 4 -80 0 -60 0 {}
T {INP} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=INM dir=in}
L 4 -80 20 -60 20 {}
T {INM} -55 15 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=OUT dir=inout}
L 4 60 40 80 40 {}
T {OUT} 55 35 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IB dir=inout}
L 4 -80 40 -60 40 {}
T {IB} -55 35 0 0 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
