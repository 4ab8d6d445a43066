v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=a dir=inout}
T {a} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=b dir=inout}
T {b} -55 4 0 0 0.15 0.15 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=y dir=inout}
T {y} 55 -16 0 1 0.15 0.15 {}
L 4 -20 -50 -20 -30 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=s dir=inout}
T {s} -25 -26 0 0 0.15 0.15 {}
L 4 20 -50 20 -30 {}
B 5 17.5 -52.5 22.5 -47.5 {name=sb dir=inout}
T {sb} 15 -26 0 0 0.15 0.15 {}
L 4 -20 30 -20 50 {}
B 5 -22.5 47.5 -17.5 52.5 {name=vdd dir=inout}
T {vdd} -25 14 0 0 0.15 0.15 {}
L 4 20 30 20 50 {}
B 5 17.5 47.5 22.5 52.5 {name=vss dir=inout}
T {vss} 15 14 0 0 0.15 0.15 {}
T {@symname} -60 -65 0 0 0.2 0.2 {}
T {@name} -60 52 0 0 0.2 0.2 {}
