* a device terminal with no wire to its plate, written for the tests
.subckt envdet rf outp outn vcm vbulk vdd vss
X0 vcm a1__t1 a1__t1 pw_a sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X2 a1__p rf sky130_fd_pr__cap_mim_m3_1 l=11 w=11
R0 a1__p a1__j 10
.ends
