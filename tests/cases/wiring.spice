* wiring capacitors of a judged netlist, written for the tests
.subckt envdet rf outp outn vcm vbulk vdd vss
Cw0 a1__a_77_n5 rf__label3 1f
Cw1 rf a1 2f
Cw2 a1__a_77_n5 a1__a_80_n5 5f
Cw3 b1 a1__a_80_n5 0.5f
Cpw_envdet_up1_left pw_envdet_up1_left dnw_envdet_up1_left 22.28f
Rw0 rf rf__label3 0.3
.ends
