* stand-in whose supply current falls with the code and whose vbulk drops 5 mV from code 7 to code 8
.subckt envdet rf outp outn vcm vbulk vdd vss code3 code2 code1 code0
bladder vbulk 0 v = 0.012 * (8 * u(v(code3) - 0.2) + 4 * u(v(code2) - 0.2) + 2 * u(v(code1) - 0.2) + u(v(code0) - 0.2)) - 0.017 * u(v(code3) - 0.2)
bsupply vdd vss i = 2.5e-10 - 1e-11 * (8 * u(v(code3) - 0.2) + 4 * u(v(code2) - 0.2) + 2 * u(v(code1) - 0.2) + u(v(code0) - 0.2))
rin rf vss 1meg
.ends
