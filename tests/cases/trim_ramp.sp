* stand-in whose conductance rises with vbulk: 400 Hz per volt on 1 pF, so code 7 (84 mV) is the first to reach 33.3 Hz;
* its ideal ladder gives 12 mV a code
.subckt envdet rf outp outn vcm vbulk vdd vss code3 code2 code1 code0
rin rf vss 1meg
bladder vbulk 0 v = 0.012 * (8 * u(v(code3) - 0.2) + 4 * u(v(code2) - 0.2) + 2 * u(v(code1) - 0.2) + u(v(code0) - 0.2))
cin rf vss 1p
bp outp vcm i = v(outp, vcm) * 2 * pi * 400 * 1p * v(vbulk)
rpl outp vcm 1t
cp outp vcm 0.6p
bn outn vcm i = v(outn, vcm) * 2 * pi * 400 * 1p * v(vbulk)
rnl outn vcm 1t
cn outn vcm 0.6p
.ends
