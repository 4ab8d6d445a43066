envdet trim bench
* the code source stands for the ladder until it is drawn: 16 codes of 12 mV, fed through an
* inductor that passes dc and is open at the carrier, beside the ladder's 10 fF output node,
* so the p-well floats at the carrier as in the block; held=1 holds it

.param trim_hz=33.3 code_mv=12 held=0 lfeed=1
.csparam carrier={carrier}
.csparam trim_hz={trim_hz}
.csparam code_mv={code_mv}

xdut rf outp outn vcm vbulk vdd vss envdet
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0
vcode code 0 {15 * code_mv / 1000}
lfeed code vbulk {held ? 1p : lfeed}
cladder vbulk 0 10f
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
set now = 15
set bw_max = 0
set bw_trim = 0
set done = 0
while $done = 0
  let vb = $now * code_mv / 1000
  alter vcode dc = $&vb
  alter @iop[acmag] = 1
  alter @ion[acmag] = 0
  ac dec 40 1m 10k
  let target = vdb(outp)[0] - 3.0103
  meas ac f3p when vdb(outp) = $&target fall = 1
  set fp = "$&f3p"
  alter @iop[acmag] = 0
  alter @ion[acmag] = 1
  ac dec 40 1m 10k
  let target = vdb(outn)[0] - 3.0103
  meas ac f3n when vdb(outn) = $&target fall = 1
  set fn = "$&f3n"
  set bw = $fp
  if $fn < $fp
    set bw = $fn
  end
  echo "code $now: outp $fp Hz, outn $fn Hz"
  if $now = 15
    set bw_max = $bw
  end
  if $bw < $&trim_hz
    set lo = $now
  else
    set hi = $now
    set bw_trim = $bw
  end
  if $hi - $lo > 1
    let middle = floor(($lo + $hi) / 2)
    set now = "$&middle"
  else
    set done = 1
  end
end
if $bw_max < $&trim_hz
  set bw_trim = $bw_max
end

* input admittance and output noise at the trimmed code
let vb = $hi * code_mv / 1000
alter vcode dc = $&vb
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
print bw_max_hz code bw_trim_hz rin_kohm cin_pf vnoise_uv
.endc
.end
