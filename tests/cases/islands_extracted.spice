* tests/cases/well_extracted.spice with the 16-device stack of tests/cases/well_params.tcl, one finger a device
.subckt envdet rf outp outn vcm vbulk vdd vss
X0 vcm vcm a1 vbulk sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X1 a1 vcm vcm vbulk sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X2 a1 a1 outp vbulk sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X3 outp a1 a1 vbulk sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X4 vcm c1 c1 vbulk sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X5 c1 c1 vcm vbulk sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X6 c1 outn outn vbulk sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X7 outn outn c1
+ vbulk sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X8 a1 rf sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X9 outp vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X10 c1 rf sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X11 outn vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11
Cw0 a1 vbulk 4.6e-15
Cw1 vdd vss 1.8e-13
X12 x_ladder_t[1] x_ladder_t[1] vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X13 x_ladder_t[2] x_ladder_t[2] x_ladder_t[1] x_ladder_t[1] sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X14 x_ladder_t[3] x_ladder_t[3] x_ladder_t[2] x_ladder_t[2] sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X15 x_ladder_t[4] x_ladder_t[4] x_ladder_t[3] x_ladder_t[3] sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X16 x_ladder_t[5] x_ladder_t[5] x_ladder_t[4] x_ladder_t[4] sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X17 x_ladder_t[6] x_ladder_t[6] x_ladder_t[5] x_ladder_t[5] sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X18 x_ladder_t[7] x_ladder_t[7] x_ladder_t[6] x_ladder_t[6] sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X19 x_ladder_t[8] x_ladder_t[8] x_ladder_t[7] x_ladder_t[7] sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X20 x_ladder_t[9] x_ladder_t[9] x_ladder_t[8] x_ladder_t[8] sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X21 x_ladder_t[10] x_ladder_t[10] x_ladder_t[9] x_ladder_t[9] sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X22 x_ladder_t[11] x_ladder_t[11] x_ladder_t[10] x_ladder_t[10] sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X23 x_ladder_t[12] x_ladder_t[12] x_ladder_t[11] x_ladder_t[11] sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X24 x_ladder_t[13] x_ladder_t[13] x_ladder_t[12] x_ladder_t[12] sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X25 x_ladder_t[14] x_ladder_t[14] x_ladder_t[13] x_ladder_t[13] sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X26 x_ladder_t[15] x_ladder_t[15] x_ladder_t[14] x_ladder_t[14] sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X27 vdd vdd x_ladder_t[15] x_ladder_t[15] sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X28 x_ladder_t[15] code[3] vbulk vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
.ends
