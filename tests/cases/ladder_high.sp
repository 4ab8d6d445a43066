* stand-in just past two limits: 200.1 mV at code 15 and 1.001 nA at code 3
.subckt envdet rf outp outn vcm vbulk vdd vss code3 code2 code1 code0
bladder vbulk 0 v = 0.01334 * (8 * u(v(code3) - 0.2) + 4 * u(v(code2) - 0.2) + 2 * u(v(code1) - 0.2) + u(v(code0) - 0.2))
bsupply vdd vss i = 1e-10 + 9.01e-10 * u(v(code1) - 0.2) * u(v(code0) - 0.2) * u(0.2 - v(code2)) * u(0.2 - v(code3))
rin rf vss 1meg
.ends
