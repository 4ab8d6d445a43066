* the square-law stand-in whose up reference rectifies onto an inner 1 Gohm on 1 nF (1 s) and copies that
* node's current to its output, so the output current still rises at the end of the run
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
binner vcm inner i = 1.6n * v(rf, vss) ^ 2
rinner inner vcm 1g
cinner inner vcm 1n
bout vcm out i = v(inner, vcm) / 1g
rout out vcm 1g
.ends

.subckt envdet_ref_down rf out vcm vbulk vdd vss
cin rf vss 0.3p
bout out vcm i = 1n * v(rf, vss) ^ 2
rout out vcm 1g
.ends
