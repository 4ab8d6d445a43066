v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=MNa
L=1
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l3 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MPa
L=0.35
W=1
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l5 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l6 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l7 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=MNb
L=1
W=2
nf=1
mult=1
ad=0.58 pd=4.58
as=0.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l9 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l10 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l11 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MPb
L=0.35
W=1
nf=1
mult=1
ad=0.29 pd=2.58
as=0.29 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l13 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l14 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l15 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} 40 -600 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 40 -570 0 0 {name=p2 lab=b}
C {devices/iopin.sym} 40 -540 0 0 {name=p3 lab=y}
C {devices/iopin.sym} 40 -510 0 0 {name=p4 lab=s}
C {devices/iopin.sym} 40 -480 0 0 {name=p5 lab=sb}
C {devices/iopin.sym} 40 -450 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 -420 0 0 {name=p7 lab=vss}
