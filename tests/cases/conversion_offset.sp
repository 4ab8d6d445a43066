* the square-law stand-in with every output held 50 mV off vcm by a dc current, so that each operating
* point is far larger than the change that the bench reads; gains and C_in as conversion_square.sp
.subckt envdet rf outp outn vcm vbulk vdd vss code3 code2 code1 code0
bladder vbulk 0 v = 0.012 * (8 * u(v(code3) - 0.2) + 4 * u(v(code2) - 0.2) + 2 * u(v(code1) - 0.2) + u(v(code0) - 0.2))
cin rf vss 1.5p
bp vcm outp i = 2n * v(rf, vss) ^ 2
rp outp vcm 1g
iop_dc vcm outp dc 50p
bn outn vcm i = 0.8n * v(rf, vss) ^ 2
rn outn vcm 1.5g
ion_dc outn vcm dc 33.333p
.ends

.subckt envdet_ref_up rf out vcm vbulk vdd vss
cin rf vss 0.6p
bout vcm out i = 1.6n * v(rf, vss) ^ 2
rout out vcm 1g
iout_dc vcm out dc 50p
.ends

.subckt envdet_ref_down rf out vcm vbulk vdd vss
cin rf vss 0.3p
bout out vcm i = 1n * v(rf, vss) ^ 2
rout out vcm 1g
iout_dc out vcm dc 50p
.ends
