v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 20 -80 20 {}
L 4 -40 80 -40 100 {}
L 4 0 -100 0 -80 {}
L 4 40 80 40 100 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rf dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vcm dir=inout}
B 5 -42.5 97.5 -37.5 102.5 {name=vbulk dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=vss dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=code[3:0] dir=inout}
T {rf} -75 -26 0 0 0.2 0.2 {}
T {outp} 75 -26 0 1 0.2 0.2 {}
T {outn} 75 14 0 1 0.2 0.2 {}
T {vcm} -75 14 0 0 0.2 0.2 {}
T {vbulk} -52 60 0 0 0.2 0.2 {}
T {vdd} -10 -75 0 0 0.2 0.2 {}
T {vss} 28 60 0 0 0.2 0.2 {}
T {code[3:0]} -75 54 0 0 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.2 0.2 {}
T {@name} 20 -100 0 0 0.2 0.2 {}
