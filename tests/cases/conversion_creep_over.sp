* the square-law stand-in whose outp current rises by 0.91 % of its start a millisecond (1 + time / 110 ms),
* about 0.55 % between the bench's last two windows
.subckt envdet rf outp outn vcm vbulk vdd vss code3 code2 code1 code0
bladder vbulk 0 v = 0.012 * (8 * u(v(code3) - 0.2) + 4 * u(v(code2) - 0.2) + 2 * u(v(code1) - 0.2) + u(v(code0) - 0.2))
cin rf vss 1.5p
bp vcm outp i = 2n * v(rf, vss) ^ 2 * (1 + time / 110m)
rp outp vcm 1g
bn outn vcm i = 0.8n * v(rf, vss) ^ 2
rn outn vcm 1.5g
.ends

.subckt envdet_ref_up rf out vcm vbulk vdd vss
cin rf vss 0.6p
bout vcm out i = 1.6n * v(rf, vss) ^ 2
rout out vcm 1g
.ends

.subckt envdet_ref_down rf out vcm vbulk vdd vss
cin rf vss 0.3p
bout out vcm i = 1n * v(rf, vss) ^ 2
rout out vcm 1g
.ends
