* gain ratio 1.79: outp 0.9 and outn 0.89 per volt over the up reference's 1.0 (down 0.7), every output 1 Gohm
.subckt envdet rf outp outn vcm vbulk vdd vss code3 code2 code1 code0
bladder vbulk 0 v = 0.012 * (8 * u(v(code3) - 0.2) + 4 * u(v(code2) - 0.2) + 2 * u(v(code1) - 0.2) + u(v(code0) - 0.2))
cin rf vss 1p
bp vcm outp i = 1.8n * v(rf, vss) ^ 2
rp outp vcm 1g
bn outn vcm i = 1.78n * v(rf, vss) ^ 2
rn outn vcm 1g
.ends

.subckt envdet_ref_up rf out vcm vbulk vdd vss
cin rf vss 0.5p
bout vcm out i = 2n * v(rf, vss) ^ 2
rout out vcm 1g
.ends

.subckt envdet_ref_down rf out vcm vbulk vdd vss
cin rf vss 0.5p
bout out vcm i = 1.4n * v(rf, vss) ^ 2
rout out vcm 1g
.ends
