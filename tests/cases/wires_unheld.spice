* an inner net wired to its devices with neither a capacitor plate nor a port, written for the tests
.subckt envdet rf outp outn vcm vbulk vdd vss
X0 vcm a1__t1 a1__t1 pw_a sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X1 a1 a1 b1 pw_b sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
R0 a1 a1__t1 5
.ends
