* ideal stand-in: R_in 1 Mohm, C_in 1 pF, outp 1 Gohm and outn 2 Gohm on 0.6 pF plus the bench's load
.subckt envdet rf outp outn vcm vbulk vdd vss
rin rf vss 1meg
cin rf vss 1p
rp outp vcm 1g
cp outp vcm 0.6p
rn outn vcm 2g
cn outn vcm 0.6p
.ends
