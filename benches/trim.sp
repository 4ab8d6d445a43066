envdet trim bench
* the ladder's codes set vbulk; code[3:0] is driven at the supply's levels

.param trim_hz=33.3
.csparam carrier={carrier}
.csparam trim_hz={trim_hz}
.csparam supply={vdd}

xdut rf outp outn vcm vbulk vdd vss c3 c2 c1 c0 envdet
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vrf rf 0 dc 0 ac 0
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0
cp outp 0 {cload}
cn outn 0 {cload}

.control
set num_threads=1

* bandwidth of a code: the lower of the two outputs' -3 dB points
set lo = -1
set hi = 15
set code = 15
set bw_max = 0
set bw_trim = 0
set done = 0
while $done = 0
  * signoff fills in $ROOT, which plain ngspice does not know
  source $ROOT/benches/codes.ctl
  alter @iop[acmag] = 1
  alter @ion[acmag] = 0
  ac dec 40 0.1 3k
  let target = vdb(outp)[0] - 3.0103
  meas ac f3p when vdb(outp) = $&target fall = 1
  set fp = "$&f3p"
  alter @iop[acmag] = 0
  alter @ion[acmag] = 1
  ac dec 40 0.1 3k
  let target = vdb(outn)[0] - 3.0103
  meas ac f3n when vdb(outn) = $&target fall = 1
  set fn = "$&f3n"
  set bw = $fp
  if $fn < $fp
    set bw = $fn
  end
  echo "code $code: outp $fp Hz, outn $fn Hz"
  if $code = 15
    set bw_max = $bw
  end
  if $bw < $&trim_hz
    set lo = $code
  else
    set hi = $code
    set bw_trim = $bw
  end
  if $hi - $lo > 1
    let middle = floor(($lo + $hi) / 2)
    set code = "$&middle"
  else
    set done = 1
  end
end
if $bw_max < $&trim_hz
  set bw_trim = $bw_max
end

* input admittance and output noise at the trimmed code
set code = $hi
source $ROOT/benches/codes.ctl
op
let vbulk_trim_mv = 1e3 * (v(vbulk) - v(vcm))
set vbulk_trim = "$&vbulk_trim_mv"
alter @ion[acmag] = 0
alter @vrf[acmag] = 1
ac lin 1 $&carrier $&carrier
let y = -i(vrf) / v(rf)
let value = 1e-3 / real(y)
set rin = "$&value"
let value = 1e12 * imag(y) / (2 * pi * carrier)
set cin = "$&value"
alter @vrf[acmag] = 0
noise v(outp, outn) vrf dec 20 0.1 10k
let vnoise_uv = 1e6 * onoise_total
let bw_max_hz = $bw_max
let code = $hi
let bw_trim_hz = $bw_trim
let rin_kohm = $rin
let cin_pf = $cin
let vbulk_trim_mv = $vbulk_trim
print bw_max_hz code bw_trim_hz vbulk_trim_mv rin_kohm cin_pf vnoise_uv
.endc
.end
