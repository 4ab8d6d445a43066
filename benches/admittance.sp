envdet input admittance bench
* the ladder check's own: R_in and C_in at the carrier at every code, the p-well fed by the ladder

.csparam carrier={carrier}
.csparam supply={vdd}

xdut rf outp outn vcm vbulk vdd vss c3 c2 c1 c0 envdet
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vrf rf 0 dc 0 ac 1
cp outp 0 {cload}
cn outn 0 {cload}

.control
set num_threads=1
set code = 0
while $code < 16
  source $ROOT/benches/codes.ctl
  ac lin 1 $&carrier $&carrier
  let y = -i(vrf) / v(rf)
  let rin = 1 / real(y)
  let cin = imag(y) / (2 * pi * carrier)
  echo "code $code: rin $&rin Ohm, cin $&cin F"
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
