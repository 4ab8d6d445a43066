* the square-law stand-in with outputs like the block's: 2.5 Gohm on 1 pF of its own, about 45 Hz with the
* bench's load; the same gains and C_in
.subckt envdet rf outp outn vcm vbulk vdd vss code3 code2 code1 code0
bladder vbulk 0 v = 0.012 * (8 * u(v(code3) - 0.2) + 4 * u(v(code2) - 0.2) + 2 * u(v(code1) - 0.2) + u(v(code0) - 0.2))
cin rf vss 1.5p
bp vcm outp i = 0.8n * v(rf, vss) ^ 2
rp outp vcm 2.5g
cp outp vcm 1p
bn outn vcm i = 0.48n * v(rf, vss) ^ 2
rn outn vcm 2.5g
cn outn vcm 1p
.ends

.subckt envdet_ref_up rf out vcm vbulk vdd vss
cin rf vss 0.6p
bout vcm out i = 0.64n * v(rf, vss) ^ 2
rout out vcm 2.5g
cout out vcm 1p
.ends

.subckt envdet_ref_down rf out vcm vbulk vdd vss
cin rf vss 0.3p
bout out vcm i = 0.4n * v(rf, vss) ^ 2
rout out vcm 2.5g
cout out vcm 1p
.ends
