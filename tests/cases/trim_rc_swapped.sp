* ideal stand-in with the slower half on outp
.subckt envdet rf outp outn vcm vbulk vdd vss
rin rf vss 1meg
cin rf vss 1p
rp outp vcm 2g
cp outp vcm 0.6p
rn outn vcm 1g
cn outn vcm 0.6p
.ends
