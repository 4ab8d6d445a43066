v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stack of 34 diodes, each in its own p-well with its body on its source} 60 -720 0 0 0.3 0.3 {}
T {code c selects tap t[c]} 420 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -600 0 0 {name=XS[33:0]
L=0.5
W=120
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l1 sig_type=std_logic lab=vdd,t[33:1]}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=vdd,t[33:1]}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l3 sig_type=std_logic lab=t[33:1],vss}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l4 sig_type=std_logic lab=t[33:1],vss}
C {envdet_mux.sym} 500 -600 0 0 {name=x0[7:0]}
C {devices/lab_pin.sym} 420 -610 0 0 {name=l5 sig_type=std_logic lab=t[14],t[12],t[10],t[8],t[6],t[4],t[2],vss}
C {devices/lab_pin.sym} 420 -590 0 0 {name=l6 sig_type=std_logic lab=t[15],t[13],t[11],t[9],t[7],t[5],t[3],t[1]}
C {devices/lab_pin.sym} 580 -610 0 1 {name=l7 sig_type=std_logic lab=m0[7:0]}
C {devices/lab_pin.sym} 480 -650 0 0 {name=l8 sig_type=std_logic lab=code[0]}
C {devices/lab_pin.sym} 520 -650 0 1 {name=l9 sig_type=std_logic lab=codeb[0]}
C {devices/lab_pin.sym} 480 -550 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -550 0 1 {name=l11 sig_type=std_logic lab=vss}
C {envdet_mux.sym} 800 -600 0 0 {name=x1[3:0]}
C {devices/lab_pin.sym} 720 -610 0 0 {name=l12 sig_type=std_logic lab=m0[6],m0[4],m0[2],m0[0]}
C {devices/lab_pin.sym} 720 -590 0 0 {name=l13 sig_type=std_logic lab=m0[7],m0[5],m0[3],m0[1]}
C {devices/lab_pin.sym} 880 -610 0 1 {name=l14 sig_type=std_logic lab=m1[3:0]}
C {devices/lab_pin.sym} 780 -650 0 0 {name=l15 sig_type=std_logic lab=code[1]}
C {devices/lab_pin.sym} 820 -650 0 1 {name=l16 sig_type=std_logic lab=codeb[1]}
C {devices/lab_pin.sym} 780 -550 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -550 0 1 {name=l18 sig_type=std_logic lab=vss}
C {envdet_mux.sym} 1100 -600 0 0 {name=x2[1:0]}
C {devices/lab_pin.sym} 1020 -610 0 0 {name=l19 sig_type=std_logic lab=m1[2],m1[0]}
C {devices/lab_pin.sym} 1020 -590 0 0 {name=l20 sig_type=std_logic lab=m1[3],m1[1]}
C {devices/lab_pin.sym} 1180 -610 0 1 {name=l21 sig_type=std_logic lab=m2[1:0]}
C {devices/lab_pin.sym} 1080 -650 0 0 {name=l22 sig_type=std_logic lab=code[2]}
C {devices/lab_pin.sym} 1120 -650 0 1 {name=l23 sig_type=std_logic lab=codeb[2]}
C {devices/lab_pin.sym} 1080 -550 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -550 0 1 {name=l25 sig_type=std_logic lab=vss}
C {envdet_mux.sym} 1400 -600 0 0 {name=x3}
C {devices/lab_pin.sym} 1320 -610 0 0 {name=l26 sig_type=std_logic lab=m2[0]}
C {devices/lab_pin.sym} 1320 -590 0 0 {name=l27 sig_type=std_logic lab=m2[1]}
C {devices/lab_pin.sym} 1480 -610 0 1 {name=l28 sig_type=std_logic lab=vbulk}
C {devices/lab_pin.sym} 1380 -650 0 0 {name=l29 sig_type=std_logic lab=code[3]}
C {devices/lab_pin.sym} 1420 -650 0 1 {name=l30 sig_type=std_logic lab=codeb[3]}
C {devices/lab_pin.sym} 1380 -550 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -550 0 1 {name=l32 sig_type=std_logic lab=vss}
C {envdet_inv.sym} 500 -350 0 0 {name=xi[3:0]}
C {devices/lab_pin.sym} 440 -350 0 0 {name=l33 sig_type=std_logic lab=code[3:0]}
C {devices/lab_pin.sym} 560 -350 0 1 {name=l34 sig_type=std_logic lab=codeb[3:0]}
C {devices/lab_pin.sym} 486 -310 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 512 -310 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 40 -800 0 0 {name=p1 lab=code[3:0]}
C {devices/iopin.sym} 40 -770 0 0 {name=p2 lab=vbulk}
C {devices/iopin.sym} 40 -740 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 40 -710 0 0 {name=p4 lab=vss}
