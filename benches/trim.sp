envdet trim bench
* the ladder's codes set vbulk; code[3:0] is driven at the supply's levels

.param trim_hz=33.3
.param drive_sense=1
.csparam carrier={carrier}
.csparam trim_hz={trim_hz}
.csparam supply={vdd}
.csparam sense={drive_sense}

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

* KLU takes about a third off a run of this bench. ngspice has no .noise under KLU, so the noise is read from
* the output impedance below.
.options klu

* circuit temperature in kelvin, for 4kT
btemp kelvin 0 v = temper + 273.15

.control
set num_threads=1

* the trim search: $hi, $bw_max, $bw_trim
* signoff fills in $ROOT, which plain ngspice does not know, and setcs keeps the path's case, which set folds
setcs benches = "$ROOT/benches"
source $benches/search.ctl

* vbulk, input admittance and output noise at the trimmed code
set code = $hi
source $benches/codes.ctl
op
let vbulk_trim_mv = 1e3 * (v(vbulk) - v(vcm))
set vbulk_trim = "$&vbulk_trim_mv"
let value = v(kelvin)
set kelvin = "$&value"
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter @vrf[acmag] = 1
ac lin 1 $&carrier $&carrier
let y = -i(vrf) / v(rf)
let value = 1e-3 / real(y)
set rin = "$&value"
let value = 1e12 * imag(y) / (2 * pi * carrier)
set cin = "$&value"

* noise: 4kT Re(Z) of the differential output from 0.1 Hz to 10 kHz
source $benches/noise.ctl

let bw_max_hz = $bw_max
let code = $hi
let bw_trim_hz = $bw_trim
let rin_kohm = $rin
let cin_pf = $cin
let vbulk_trim_mv = $vbulk_trim
print bw_max_hz code bw_trim_hz vbulk_trim_mv rin_kohm cin_pf

* a sweep that failed, stopped short or ran another band leaves the noise unprinted
if $vnoise > 0
  let vnoise_uv = $vnoise
  print vnoise_uv
else
  echo "error: the impedance sweep did not run from 0.1 Hz to 10 kHz, so vnoise_uv is void"
end
.endc
.end
