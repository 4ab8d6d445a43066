v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -450 320 -430 {lab=in}
N 260 -450 320 -450 {lab=in}
N 260 -450 260 -400 {lab=in}
N 260 -400 280 -400 {lab=in}
N 200 -450 260 -450 {lab=in}
N 320 -370 320 -350 {lab=mid}
N 320 -350 320 -330 {lab=mid}
N 260 -350 320 -350 {lab=mid}
N 260 -350 260 -300 {lab=mid}
N 260 -300 280 -300 {lab=mid}
N 320 -350 420 -350 {lab=mid}
N 420 -350 460 -350 {lab=mid}
N 320 -270 320 -250 {lab=out}
N 200 -250 320 -250 {lab=out}
N 320 -250 540 -250 {lab=out}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 -400 0 0 {name=M1
L=L
W=W
body=vbulk
nf=nf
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 -300 0 0 {name=M2
L=L
W=W
body=vbulk
nf=nf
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -320 0 0 {name=Cc model=cap_mim_m3_1 W=ccw L=ccl MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -220 0 0 {name=Ch model=cap_mim_m3_1 W=chw L=chl MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -190 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -450 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 200 -250 0 0 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 460 -350 0 1 {name=l4 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 -290 0 0 {name=l5 sig_type=std_logic lab=rf}
C {devices/iopin.sym} 40 -500 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 40 -470 0 0 {name=p2 lab=mid}
C {devices/iopin.sym} 40 -440 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 40 -410 0 0 {name=p4 lab=rf}
C {devices/iopin.sym} 40 -380 0 0 {name=p5 lab=vss}
C {devices/iopin.sym} 40 -350 0 0 {name=p6 lab=vbulk}
