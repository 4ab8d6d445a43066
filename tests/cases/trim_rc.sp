* ideal stand-in: R_in 1 Mohm, C_in 1 pF, outp 1 Gohm and outn 2 Gohm on 0.6 pF plus the bench's load
.subckt envdet rf outp outn vcm vbulk vdd vss code3 code2 code1 code0
rin rf vss 1meg
bladder vbulk 0 v = 0.012 * (8 * u(v(code3) - 0.2) + 4 * u(v(code2) - 0.2) + 2 * u(v(code1) - 0.2) + u(v(code0) - 0.2))
cin rf vss 1p
rp outp vcm 1g
cp outp vcm 0.6p
rn outn vcm 2g
cn outn vcm 0.6p
.ends
