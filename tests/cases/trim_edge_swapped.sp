* stand-in with the edge of trim_edge.sp on outp: 33.25 Hz at code 10 and 33.35 Hz at code 11; outn stays at 100 Hz
.subckt envdet rf outp outn vcm vbulk vdd vss code3 code2 code1 code0
rin rf vss 1meg
bladder vbulk 0 v = 0.012 * (8 * u(v(code3) - 0.2) + 4 * u(v(code2) - 0.2) + 2 * u(v(code1) - 0.2) + u(v(code0) - 0.2))
cin rf vss 1p
bp outp vcm i = v(outp, vcm) * 2 * pi * 1p * (32.25 + v(vbulk) / 0.12)
cp outp vcm 0.6p
rn outn vcm {1 / (2 * 3.141592653589793 * 100 * 1p)}
cn outn vcm 0.6p
.ends
