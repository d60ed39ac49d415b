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
B 4 -60 -20 60 100 {}
B 5 77.5 -2.5 82.5 2.5 {name=VDDA dir=inout}
L 4 60 0 80 0 {}
T {VDDA} 55 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=VSSA dir=inout}
L 4 60 20 80 20 {}
T {VSSA} 55 15 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PG dir=inout}
L 4 -80 0 -60 0 {}
T {PG} -55 -5 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=IO1 dir=out}
L 4 60 40 80 40 {}
T {IO1} 55 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=IO2 dir=out}
L 4 60 60 80 60 {}
T {IO2} 55 55 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=IO3 dir=out}
L 4 60 80 80 80 {}
T {IO3} 55 75 0 1 0.15 0.15 {}
T {@symname} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
