* no nfet at all
.subckt envdet rf outp outn vcm vbulk vdd vss
X7 outn outn c1
X8 a1 rf sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X9 outp vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X10 c1 rf sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X11 outn vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11
Cw0 a1 vbulk 4.6e-15
Cw1 vdd vss 1.8e-13
.ends
