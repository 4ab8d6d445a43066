* square-law stand-in: each output takes k v(rf)^2 into its resistance, so it settles k R peak^2 / 2 from vcm
* gains per volt: outp 1.0, outn 0.6, up 0.8, down 0.5; C_in 1.5 pF, 0.6 pF and 0.3 pF; no output capacitance
* beyond the bench's load
.subckt envdet rf outp outn vcm vbulk vdd vss code3 code2 code1 code0
bladder vbulk 0 v = 0.012 * (8 * u(v(code3) - 0.2) + 4 * u(v(code2) - 0.2) + 2 * u(v(code1) - 0.2) + u(v(code0) - 0.2))
cin rf vss 1.5p
bp vcm outp i = 2n * v(rf, vss) ^ 2
rp outp vcm 1g
bn outn vcm i = 0.8n * v(rf, vss) ^ 2
rn outn vcm 1.5g
.ends

.subckt envdet_ref_up rf out vcm vbulk vdd vss
cin rf vss 0.6p
bout vcm out i = 1.6n * v(rf, vss) ^ 2
rout out vcm 1g
.ends

.subckt envdet_ref_down rf out vcm vbulk vdd vss
cin rf vss 0.3p
bout out vcm i = 1n * v(rf, vss) ^ 2
rout out vcm 1g
.ends
