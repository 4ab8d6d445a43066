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

* bandwidth of a code: the lower of the two outputs' -3 dB points, swept in full at code 15 and at the
* trimmed code
set code = 15
set lo = -1
set hi = 15
set full = 1
while $full = 1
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
  set bw_trim = $bw
  set full = 0
  if $code = 15
    set bw_max = $bw
    if $bw < $&trim_hz
      set lo = 15
    end

    * bisection on two points an output: a code meets when |Z| at trim_hz is at least 1/sqrt(2) of |Z|
    * at 1 mHz, which holds while |Z| falls with frequency (the sweep at code 15 shows it). ngspice's
    * ac lin 2 returns its first point alone, so lin 3 is run and its middle point is unused.
    while $hi - $lo > 1
      let middle = floor(($lo + $hi) / 2)
      set code = "$&middle"
      source $ROOT/benches/codes.ctl
      alter @iop[acmag] = 1
      alter @ion[acmag] = 0
      ac lin 3 1m $&trim_hz
      let ratio = vm(outp)[2] / vm(outp)[0]
      set gp = "$&ratio"
      set gn = "not read"
      let short = ratio lt 1 / sqrt(2)
      set short = "$&short"
      if $short = 0
        alter @iop[acmag] = 0
        alter @ion[acmag] = 1
        ac lin 3 1m $&trim_hz
        let ratio = vm(outn)[2] / vm(outn)[0]
        set gn = "$&ratio"
        let short = ratio lt 1 / sqrt(2)
        set short = "$&short"
      end
      echo "code $code: |Z($&trim_hz Hz)|/|Z(1 mHz)| outp $gp, outn $gn"
      if $short = 1
        set lo = $code
      else
        set hi = $code
      end
    end
    if $hi < 15
      set code = $hi
      set full = 1
    end
  end
end

* vbulk, input admittance and output noise at the trimmed code
set code = $hi
source $ROOT/benches/codes.ctl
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
source $ROOT/benches/noise.ctl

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
