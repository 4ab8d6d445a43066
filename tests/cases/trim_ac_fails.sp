* trim_rc.sp with a node whose admittance vanishes from 5 kHz to 20 kHz (hertz in a B source), so under
* ngspice's default solver an .ac that reaches 5 kHz aborts on a singular matrix while the bandwidth sweeps and
* the carrier point still solve; under KLU ngspice aborts on the hertz B source itself
.subckt envdet rf outp outn vcm vbulk vdd vss code3 code2 code1 code0
rin rf vss 1meg
bladder vbulk 0 v = 0.012 * (8 * u(v(code3) - 0.2) + 4 * u(v(code2) - 0.2) + 2 * u(v(code1) - 0.2) + u(v(code0) - 0.2))
cin rf vss 1p
rp outp vcm 1g
cp outp vcm 0.6p
rn outn vcm 2g
cn outn vcm 0.6p
rnotch notch 0 1meg
bnotch notch 0 i = -v(notch) * 1u * u(hertz - 5k) * u(20k - hertz)
.ends
