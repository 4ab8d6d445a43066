* the square-law stand-in whose up reference holds 1 nF on its output: about 90 ms with the bench's hold,
* far beyond the 3 ms run
.subckt envdet rf outp outn vcm vbulk vdd vss code3 code2 code1 code0
bladder vbulk 0 v = 0.012 * (8 * u(v(code3) - 0.2) + 4 * u(v(code2) - 0.2) + 2 * u(v(code1) - 0.2) + u(v(code0) - 0.2))
cin rf vss 1.5p
bp vcm outp i = 2n * v(rf, vss) ^ 2
rp outp vcm 1g
bn outn vcm i = 0.8n * v(rf, vss) ^ 2
rn outn vcm 1.5g
.ends

.subckt envdet_ref_up rf out vcm vbulk vdd vss
cin rf vss 0.6p
bout vcm out i = 1.6n * v(rf, vss) ^ 2
rout out vcm 1g
cout out vcm 1n
.ends

.subckt envdet_ref_down rf out vcm vbulk vdd vss
cin rf vss 0.3p
bout out vcm i = 1n * v(rf, vss) ^ 2
rout out vcm 1g
.ends
