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
B 4 -60 -20 60 140 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDDA dir=inout}
L 4 60 0 80 0 {}
T {VDDA} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=VSSA dir=inout}
L 4 60 20 80 20 {}
T {VSSA} 55 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VIN dir=inout}
L 4 60 40 80 40 {}
T {VIN} 55 35 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VX dir=inout}
L 4 -80 0 -60 0 {}
T {VX} -55 -5 0 0 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=IB dir=inout}
L 4 60 60 80 60 {}
T {IB} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=IOFF dir=inout}
L 4 60 80 80 80 {}
T {IOFF} 55 75 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=IREF dir=inout}
L 4 60 100 80 100 {}
T {IREF} 55 95 0 1 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=PHI1 dir=in}
L 4 -80 20 -60 20 {}
T {PHI1} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=PHI2 dir=in}
L 4 -80 40 -60 40 {}
T {PHI2} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=RST dir=in}
L 4 -80 60 -60 60 {}
T {RST} -55 55 0 0 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=OUT dir=inout}
L 4 60 120 80 120 {}
T {OUT} 55 115 0 1 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 145 0 0 0.2 0.2 {hcenter=true}
