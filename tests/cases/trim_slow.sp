* ideal stand-in whose outputs stay at 33.2 Hz at every code: 1 / (2 pi 33.2 Hz 1 pF) = 4.79383 Gohm
.subckt envdet rf outp outn vcm vbulk vdd vss
rin rf vss 1meg
cin rf vss 1p
rp outp vcm 4.79383g
cp outp vcm 0.6p
rn outn vcm 4.79383g
cn outn vcm 0.6p
.ends
