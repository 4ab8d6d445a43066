v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 20 {}
L 4 -60 20 60 20 {}
L 4 -60 -20 -60 20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=code[3:0] dir=inout}
T {code[3:0]} -55 -6 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=vbulk dir=inout}
T {vbulk} 55 -6 0 1 0.15 0.15 {}
L 4 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
T {vdd} -5 -16 0 0 0.15 0.15 {}
L 4 0 20 0 40 {}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {vss} -5 4 0 0 0.15 0.15 {}
T {@symname} -60 -55 0 0 0.2 0.2 {}
T {@name} -60 42 0 0 0.2 0.2 {}
