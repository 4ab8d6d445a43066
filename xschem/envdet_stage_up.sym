v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L nf=@nf ccw=@ccw ccl=@ccl chw=@chw chl=@chl"
template="name=x1 W=50 L=0.35 nf=10 ccw=11 ccl=11 chw=11 chl=11"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
L 4 -10 -10 10 0 {}
L 4 -10 10 10 0 {}
L 4 -10 -10 -10 10 {}
L 4 10 -10 10 10 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=mid dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=rf dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=vss dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=vbulk dir=inout}
T {in} -55 -6 0 0 0.2 0.2 {}
T {out} 55 -6 0 1 0.2 0.2 {}
T {mid} -17 -36 0 0 0.15 0.15 {}
T {rf} 17 -36 0 1 0.15 0.15 {}
T {vbulk} -17 24 0 0 0.15 0.15 {}
T {vss} 17 24 0 1 0.15 0.15 {}
T {@symname} -60 -75 0 0 0.2 0.2 {}
T {@name} 25 -75 0 0 0.2 0.2 {}
T {W=@W L=@L nf=@nf} -60 65 0 0 0.15 0.15 {layer=13}
T {cc=@ccw x @ccl ch=@chw x @chl} -60 77 0 0 0.15 0.15 {layer=13}
