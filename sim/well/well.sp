envdet input admittance against a body resistance on every finger
.include kit.spice
.include split.spice
.param rwell=0.001
* code[3:0] is tied to vss, since vbulk is held by its own source and the code cannot reach rf
xdut rf outp outn vcm vbulk vdd vss vss vss vss vss envdet
vrf rf 0 dc 0 ac 1
vbulk vbulk 0 0.164
vdd vdd 0 0.4
vcm vcm 0 0
vss vss 0 0
cp outp 0 0.4p
cn outn 0 0.4p
.control
set num_threads=1
foreach value 0.001 100 300 1k 3k 10k
  alterparam rwell = $value
  reset
  ac lin 1 109meg 109meg
  let y = -i(vrf) / v(rf)
  let rin_kohm = 1e-3 / real(y)
  let cin_pf = 1e12 * imag(y) / (2 * pi * 109e6)
  echo "rwell $value: rin_kohm $&rin_kohm cin_pf $&cin_pf"
end
.endc
.end
