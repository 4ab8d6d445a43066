v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
T {a} -35 -6 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=inout}
T {y} 35 -6 0 1 0.15 0.15 {}
L 4 -14 20 -14 40 {}
B 5 -16.5 37.5 -11.5 42.5 {name=vdd dir=inout}
T {vdd} -19 4 0 0 0.15 0.15 {}
L 4 12 20 12 40 {}
B 5 9.5 37.5 14.5 42.5 {name=vss dir=inout}
T {vss} 7 4 0 0 0.15 0.15 {}
T {@symname} -40 -55 0 0 0.2 0.2 {}
T {@name} -40 42 0 0 0.2 0.2 {}
