* stand-in whose conductance rises with vbulk: 400 Hz per volt on 1 pF, so code 7 (84 mV) is the first to reach 33.3 Hz
.subckt envdet rf outp outn vcm vbulk vdd vss
rin rf vss 1meg
cin rf vss 1p
bp outp vcm i = v(outp, vcm) * 2 * pi * 400 * 1p * v(vbulk)
rpl outp vcm 1t
cp outp vcm 0.6p
bn outn vcm i = v(outn, vcm) * 2 * pi * 400 * 1p * v(vbulk)
rnl outn vcm 1t
cn outn vcm 0.6p
.ends
