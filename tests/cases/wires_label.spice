* wire resistance of an inner net whose label sits on a device terminal, written for the tests
* a1: the plate at a1__p, 10 ohm to a1__j, then 20 ohm to the terminals at a1__t1 and at a1, the
* label's piece; an equal share from each terminal gives 10 + 20 / 2 = 20 ohm, where holding a1
* as if it were a port gives 6.67 ohm
* outp: the port and the plate at outp__p, 6 ohm from each to the terminal at outp__t, 3 ohm
.subckt envdet rf outp outn vcm vbulk vdd vss
X0 vcm a1__t1 a1__t1 pw_a sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X1 a1 a1 b1 pw_b sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X2 b1 b1 outp__t pw_c sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X3 a1__p rf sky130_fd_pr__cap_mim_m3_1 l=9 w=9
X4 outp__p vss sky130_fd_pr__cap_mim_m3_1 l=9 w=9
R0 a1__p a1__j 10
R1 a1__j a1__t1 20
R2 a1__j a1 20
R3 outp outp__t 6
R4 outp__p outp__t 6
.ends
