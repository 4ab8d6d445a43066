* stand-in whose outn reaches 32.25 Hz + vbulk / 0.12 V on 1 pF: 33.25 Hz at code 10 (120 mV) and 33.35 Hz at
* code 11 (132 mV), so code 11 is the first to reach 33.3 Hz; outp stays at 100 Hz at every code
.subckt envdet rf outp outn vcm vbulk vdd vss code3 code2 code1 code0
rin rf vss 1meg
bladder vbulk 0 v = 0.012 * (8 * u(v(code3) - 0.2) + 4 * u(v(code2) - 0.2) + 2 * u(v(code1) - 0.2) + u(v(code0) - 0.2))
cin rf vss 1p
rp outp vcm {1 / (2 * 3.141592653589793 * 100 * 1p)}
cp outp vcm 0.6p
bn outn vcm i = v(outn, vcm) * 2 * pi * 1p * (32.25 + v(vbulk) / 0.12)
cn outn vcm 0.6p
.ends
