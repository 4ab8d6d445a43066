* stand-in whose outputs reach 31.85 Hz + vbulk / 0.12 V on 1 pF: 33.25 Hz at code 14 (168 mV) and 33.35 Hz at
* code 15 (180 mV), so code 15 is the only code that reaches 33.3 Hz
.subckt envdet rf outp outn vcm vbulk vdd vss code3 code2 code1 code0
rin rf vss 1meg
bladder vbulk 0 v = 0.012 * (8 * u(v(code3) - 0.2) + 4 * u(v(code2) - 0.2) + 2 * u(v(code1) - 0.2) + u(v(code0) - 0.2))
cin rf vss 1p
bp outp vcm i = v(outp, vcm) * 2 * pi * 1p * (31.85 + v(vbulk) / 0.12)
cp outp vcm 0.6p
bn outn vcm i = v(outn, vcm) * 2 * pi * 1p * (31.85 + v(vbulk) / 0.12)
cn outn vcm 0.6p
.ends
