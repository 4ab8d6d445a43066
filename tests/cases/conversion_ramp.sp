* the trim ramp with square-law outputs: 400 Hz per volt of vbulk on 1 pF, so code 7 (84 mV) is the first to
* reach 33.3 Hz and leaves each output 1 / (2 pi 400 Hz 1 pF 84 mV) = 4.737 Gohm; 1 nA/V^2 into outp and out of outn
.subckt envdet rf outp outn vcm vbulk vdd vss code3 code2 code1 code0
bladder vbulk 0 v = 0.012 * (8 * u(v(code3) - 0.2) + 4 * u(v(code2) - 0.2) + 2 * u(v(code1) - 0.2) + u(v(code0) - 0.2))
rin rf vss 1meg
cin rf vss 1p
bp outp vcm i = v(outp, vcm) * 2 * pi * 400 * 1p * v(vbulk)
bpsq vcm outp i = 1n * v(rf, vss) ^ 2
rpl outp vcm 1t
cp outp vcm 0.6p
bn outn vcm i = v(outn, vcm) * 2 * pi * 400 * 1p * v(vbulk)
bnsq outn vcm i = 1n * v(rf, vss) ^ 2
rnl outn vcm 1t
cn outn vcm 0.6p
.ends

.subckt envdet_ref_up rf out vcm vbulk vdd vss
cin rf vss 0.5p
bout vcm out i = 1n * v(rf, vss) ^ 2
rout out vcm 1g
.ends

.subckt envdet_ref_down rf out vcm vbulk vdd vss
cin rf vss 0.5p
bout out vcm i = 1n * v(rf, vss) ^ 2
rout out vcm 1g
.ends
