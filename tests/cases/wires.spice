* wire resistance of two nets, written for the tests
* a1: the plate at a1__p, 10 ohm to a1__j, then 20 ohm to each of two device terminals;
* an equal share from each terminal gives 10 + 20 / 2 = 20 ohm
* rf: the port, 4 ohm to each of two plates in parallel, 2 ohm
.subckt envdet rf outp outn vcm vbulk vdd vss
X0 vcm a1__t1 a1__t1 pw_a sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X1 a1__t2 a1__t2 b1 pw_b sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X2 a1__p rf__p1 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X3 b1 rf__p2 sky130_fd_pr__cap_mim_m3_1 l=11 w=11
R0 a1__p a1__j 10
R1 a1__j a1__t1 20
R2 a1__j a1__t2 20
R3 rf rf__p1 4
R4 rf rf__p2 4
.ends
