v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {envdet_stage_up.sym} 300 -400 0 0 {name=x_up1 W=90 L=0.35 nf=18 ccw=9 ccl=9 chw=9 chl=9}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l1 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l2 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 280 -460 3 0 {name=l3 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 320 -460 3 1 {name=l4 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 280 -340 1 1 {name=l5 sig_type=std_logic lab=vbulk}
C {devices/lab_pin.sym} 320 -340 1 0 {name=l6 sig_type=std_logic lab=vss}
C {envdet_stage_up.sym} 560 -400 0 0 {name=x_up2 W=90 L=0.35 nf=18 ccw=9 ccl=9 chw=9 chl=9}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l7 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 640 -400 0 1 {name=l8 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 540 -460 3 0 {name=l9 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 580 -460 3 1 {name=l10 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 540 -340 1 1 {name=l11 sig_type=std_logic lab=vbulk}
C {devices/lab_pin.sym} 580 -340 1 0 {name=l12 sig_type=std_logic lab=vss}
C {envdet_stage_up.sym} 820 -400 0 0 {name=x_up3 W=90 L=0.35 nf=18 ccw=9 ccl=9 chw=9 chl=9}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l13 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 900 -400 0 1 {name=l14 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 -460 3 0 {name=l15 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 840 -460 3 1 {name=l16 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 800 -340 1 1 {name=l17 sig_type=std_logic lab=vbulk}
C {devices/lab_pin.sym} 840 -340 1 0 {name=l18 sig_type=std_logic lab=vss}
C {envdet_stage_dn.sym} 300 -150 0 0 {name=x_dn1 W=90 L=0.35 nf=18 ccw=9 ccl=9 chw=9 chl=9}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 380 -150 0 1 {name=l20 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 280 -210 3 0 {name=l21 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 320 -210 3 1 {name=l22 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 280 -90 1 1 {name=l23 sig_type=std_logic lab=vbulk}
C {devices/lab_pin.sym} 320 -90 1 0 {name=l24 sig_type=std_logic lab=vss}
C {envdet_stage_dn.sym} 560 -150 0 0 {name=x_dn2 W=90 L=0.35 nf=18 ccw=9 ccl=9 chw=9 chl=9}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l25 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 640 -150 0 1 {name=l26 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 540 -210 3 0 {name=l27 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 580 -210 3 1 {name=l28 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 540 -90 1 1 {name=l29 sig_type=std_logic lab=vbulk}
C {devices/lab_pin.sym} 580 -90 1 0 {name=l30 sig_type=std_logic lab=vss}
C {envdet_stage_dn.sym} 820 -150 0 0 {name=x_dn3 W=90 L=0.35 nf=18 ccw=9 ccl=9 chw=9 chl=9}
C {devices/lab_pin.sym} 740 -150 0 0 {name=l31 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 900 -150 0 1 {name=l32 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 800 -210 3 0 {name=l33 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 840 -210 3 1 {name=l34 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 800 -90 1 1 {name=l35 sig_type=std_logic lab=vbulk}
C {devices/lab_pin.sym} 840 -90 1 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -60 -500 0 0 {name=p1 lab=rf}
C {devices/iopin.sym} -60 -470 0 0 {name=p2 lab=outp}
C {devices/iopin.sym} -60 -440 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -60 -410 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -60 -380 0 0 {name=p5 lab=vbulk}
C {devices/iopin.sym} -60 -350 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -60 -320 0 0 {name=p7 lab=vss}
C {envdet_ladder.sym} 300 100 0 0 {name=x_ladder}
C {devices/lab_pin.sym} 220 100 0 0 {name=l37 sig_type=std_logic lab=code[3:0]}
C {devices/lab_pin.sym} 380 100 0 1 {name=l38 sig_type=std_logic lab=vbulk}
C {devices/lab_pin.sym} 300 60 3 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 140 1 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -60 -290 0 0 {name=p8 lab=code[3:0]}
