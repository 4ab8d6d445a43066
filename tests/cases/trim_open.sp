* broken stand-in: outn has no path at all, so its bandwidth cannot be read
.subckt envdet rf outp outn vcm vbulk vdd vss
rin rf vss 1meg
cin rf vss 1p
rp outp vcm 1g
cp outp vcm 0.6p
.ends
