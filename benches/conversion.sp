envdet conversion bench
* the detector and both single-branch references from one source at a thousandth of the carrier,
* at the code that the trim search picks; the peak comes from conversion_peak in signoff's .spiceinit

.param trim_hz=33.3
.param cload=0.4p
.param peak=0
.param points=10
.param settle=4m
.param hold=100p
.param across=100meg
* outside sign-off only: twice the drive for the square law, another reduction of the carrier, or the
* full transient (norton=0) with its outputs free, or reltol 1e-5 at code 0 too (reltol_at_zero), which a
* faster carrier needs
.param drive_scale=1
.param reduction=1000
.param norton=1
.param reltol_at_zero=1e-4
.csparam carrier={carrier}
.csparam trim_hz={trim_hz}
.csparam supply={vdd}
.csparam peak={peak}
.csparam substitute={carrier / reduction}
.csparam step={1 / (carrier / reduction * points)}
.csparam settle={settle}
.csparam hold={hold}
.csparam across={across}
.csparam drive_scale={drive_scale}
.csparam norton={norton}
.csparam reltol_at_zero={reltol_at_zero}

xdut rf_dut outp outn vcm vbulk vdd vss c3 c2 c1 c0 envdet
xup rf_up outu vcm bulk_up vdd vss envdet_ref_up
xdn rf_dn outd vcm bulk_dn vdd vss envdet_ref_down
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vrf rf 0 dc 0 ac 0 sin(0 {peak} {carrier / reduction})
vsense_dut rf rf_dut 0
vsense_up rf rf_up 0
vsense_dn rf rf_dn 0
cp outp 0 {cload}
cn outn 0 {cload}
cu outu 0 {cload}
cd outd 0 {cload}
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0
iou 0 outu dc 0 ac 0
iod 0 outd dc 0 ac 0

* the references' p-wells follow vbulk through a unity-gain source and the ladder tap's stand-in, so the
* ladder carries the detector's p-well alone
efollow_up follow_up 0 vbulk 0 1
rtap_up follow_up bulk_up 300meg
ctap_up bulk_up 0 10f
efollow_dn follow_dn 0 vbulk 0 1
rtap_dn follow_dn bulk_dn 300meg
ctap_dn bulk_dn 0 10f

* Norton holds: each output through 100 MOhm into 100 pF, left open (1e15 Ohm) until the transient,
* because on a 3 to 5 GOhm output they would pull every code's bandwidth under the target
rholdp outp holdp 1e15
choldp holdp 0 {hold}
rholdn outn holdn 1e15
choldn holdn 0 {hold}
rholdu outu holdu 1e15
choldu holdu 0 {hold}
rholdd outd holdd 1e15
choldd holdd 0 {hold}

.options klu

.control
set num_threads=1
set numdgt=8

* the drive level of the sign-off configuration
if $?conversion_peak = 0
  echo "error: conversion_peak is not set, so the bench has no drive level"
  quit 1
end
let value = $conversion_peak * drive_scale
alterparam peak = $&value
reset

* the trim search, as the trim bench runs it: $hi
* signoff fills in $ROOT, which plain ngspice does not know, and setcs keeps the path's case, which set folds
setcs benches = "$ROOT/benches"
source $benches/search.ctl
set code = $hi
source $benches/codes.ctl

* The rectified currents are femtoamperes, far under the default abstol, and a cycle's carrier current
* through each diode is a nanoampere, so reltol decides them. Above code 0 the forward-biased p-well
* offsets every diode from Vds = 0, and reltol 1e-4 reads the references' gains up to 6 % high at ss,
* where 1e-5, 1e-6 and 1e-7 agree within 1 % on the references alone; at code 0, 1e-4 and 1e-5 agree on
* every gain within 0.3 % at tt and ff. Below 1e-5 the transient's own operating point on the judged netlist
* goes wrong.
option abstol=1e-16 vntol=1e-9 reltol=$&reltol_at_zero
if $code > 0
  option reltol=1e-5
end
op
let value = 1e3 * (v(vbulk) - v(vcm))
set vbulk_mv = "$&value"
let value = 1e3 * (v(bulk_up) - v(vbulk))
set lag_up = "$&value"
let value = 1e3 * (v(bulk_dn) - v(vbulk))
set lag_dn = "$&value"

* input capacitance of each block at the carrier
alter @iop[acmag] = 0
alter @ion[acmag] = 0
alter @vrf[acmag] = 1
ac lin 1 $&carrier $&carrier
let value = 1e12 * imag(i(vsense_dut) / v(rf)) / (2 * pi * carrier)
set cin_dut = "$&value"
let value = 1e12 * imag(i(vsense_up) / v(rf)) / (2 * pi * carrier)
set cin_up = "$&value"
let value = 1e12 * imag(i(vsense_dn) / v(rf)) / (2 * pi * carrier)
set cin_dn = "$&value"
alter @vrf[acmag] = 0

* each output's dc resistance, |Z| at 1 mHz, and its capacitance at 1 Hz
foreach out p n u d
  alter @io{$out}[acmag] = 1
  ac lin 1 1m 1m
  let value = real(v(out{$out}))
  set rout_{$out} = "$&value"
  ac lin 1 1 1
  let value = imag(1 / v(out{$out})) / (2 * pi)
  set cout_{$out} = "$&value"
  alter @io{$out}[acmag] = 0
end

* transient with the holds on
if norton = 1
  alter rholdp = $&across
  alter rholdn = $&across
  alter rholdu = $&across
  alter rholdd = $&across
end
tran $&step $&settle 0 $&step
rusage time
let rp = $rout_p
let rn = $rout_n
let ru = $rout_u
let rd = $rout_d
let cp = $cout_p
let cn = $cout_n
let cu = $cout_u
let cd = $cout_d

* each output's open-circuit change from ten-cycle windows of its hold a sixth of the run apart: the
* hold's slope times the hold and the output's own capacitance is the current, and the output sits above
* the hold by that current through the hold's resistor. The output itself is not read, because its carrier
* swing is a hundred times its rise; the hold carries a thousandth of that swing. Windows hold whole
* cycles and stop a cycle short of the end, where the last step is shorter. The change at the end is
* the figure, and the one before it checks the settling.
let window = 10 / substitute
let cycles = floor(settle * substitute + 0.5) - 1
let ends = vector(3)
let ends[0] = floor(cycles * 4 / 6) / substitute
let ends[1] = floor(cycles * 5 / 6) / substitute
let ends[2] = cycles / substitute
set settled = 1
foreach out p n u d
  * meas keeps seven digits, a nanovolt of a millivolt's operating point, so the points are taken from it
  let held = v(hold{$out}) - v(hold{$out})[0]
  let free = v(out{$out}) - v(out{$out})[0]
  let h = vector(3)
  let f = vector(3)
  let k = 0
  while k < 3
    let from = ends[k] - window
    let to = ends[k]
    meas tran mh avg held from=$&from to=$&to
    meas tran mf avg free from=$&from to=$&to
    let h[k] = mh
    let f[k] = mf
    let k = k + 1
  end
  let r = r{$out}
  let c = c{$out}
  let slope = (h[1] - h[0]) / (ends[1] - ends[0])
  let early = (r * (hold + c) + across * hold) * slope + h[1]
  let slope = (h[2] - h[1]) / (ends[2] - ends[1])
  let late = (r * (hold + c) + across * hold) * slope + h[2]
  if norton = 0
    * free outputs: the last window and its geometric limit from the three
    let early = f[2]
    let late = f[2]
    let bend = (f[1] - f[0]) - (f[2] - f[1])
    if abs(bend) > 0
      let late = f[2] + (f[2] - f[1])^2 / bend
    end
  end
  set shift_{$out} = "$&late"
  let drift = abs(late - early) / abs(late)
  set drift_{$out} = "$&drift"
  echo "out{$out}: rout $&r Ohm, cout $&c F, change $&early then $&late V"
  if drift > 0.005
    set settled = 0
  end
end

let peak_mv = 1e3 * peak
let code = $code
let vbulk_mv = $vbulk_mv
let up_lag_mv = $lag_up
let down_lag_mv = $lag_dn
let cin_dut_pf = $cin_dut
let cin_up_pf = $cin_up
let cin_down_pf = $cin_dn
let cin_ratio_up = cin_up_pf / cin_dut_pf
let cin_ratio_down = cin_down_pf / cin_dut_pf
print peak_mv code vbulk_mv up_lag_mv down_lag_mv cin_dut_pf cin_up_pf cin_down_pf cin_ratio_up cin_ratio_down

* a run whose outputs still drift leaves the conversion figures unprinted
if $settled = 1
  let outp_gain = $shift_p / peak^2
  let outn_gain = -$shift_n / peak^2
  let up_gain = $shift_u / peak^2
  let down_gain = -$shift_d / peak^2
  let ked_per_v = outp_gain + outn_gain
  let larger = up_gain
  if down_gain > up_gain
    let larger = down_gain
  end
  let gain_ratio = ked_per_v / larger
  let common_uv = 1e6 * ($shift_p + $shift_n) / 2
  print outp_gain outn_gain up_gain down_gain common_uv ked_per_v gain_ratio
else
  echo "error: an output still drifts by more than 0.5 % between its last two windows ($drift_p, $drift_n, $drift_u, $drift_d), so the conversion figures are void"
end
.endc
.end
