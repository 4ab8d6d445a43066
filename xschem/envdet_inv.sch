v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP
L=1
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l1 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=MN
L=1
W=0.42
nf=1
mult=1
ad=0.1218 pd=1.42
as=0.1218 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l5 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 40 -570 0 0 {name=p2 lab=y}
C {devices/iopin.sym} 40 -540 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 40 -510 0 0 {name=p4 lab=vss}
