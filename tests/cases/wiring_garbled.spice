* a wiring capacitor without a value, written for the tests
.subckt envdet rf outp outn vcm vbulk vdd vss
Cw0 a1 rf many
.ends
