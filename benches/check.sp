prediction check bench
* template: arledsizer.check fills in the fields in braces
.lib {library} {corner}
.temp {temperature}
.include {dut}
xdut rf outp outn vcm vbulk vdd vss{codes} envdet
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0
{feed}
vrf rf 0 dc 0 ac 0
cp outp 0 {cload}
cn outn 0 {cload}
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0
.csparam sense=1
* circuit temperature in kelvin, for 4kT
btemp kelvin 0 v = temper + 273.15
.control
set num_threads=1
set numdgt=8
op
echo "figure outp_v $&v(outp)"
echo "figure outn_v $&v(outn)"
echo "figure vbulk_v $&v(vbulk)"
let value = v(kelvin)
set kelvin = "$&value"
alter @vrf[acmag] = 1
ac lin 1 {carrier} {carrier}
let y = -i(vrf) / v(rf)
let rin = 1 / real(y)
let cin = imag(y) / (2 * pi * {carrier})
echo "figure rin $&rin"
echo "figure cin $&cin"
alter @vrf[acmag] = 0
alter @iop[acmag] = 1
ac dec 40 1m 10k
let target = vdb(outp)[0] - 3.0103
meas ac f3p when vdb(outp) = $&target fall = 1
echo "figure bandwidth_outp $&f3p"
alter @iop[acmag] = 0
alter @ion[acmag] = 1
ac dec 40 1m 10k
let target = vdb(outn)[0] - 3.0103
meas ac f3n when vdb(outn) = $&target fall = 1
echo "figure bandwidth_outn $&f3n"
alter @ion[acmag] = 0
source {root}/benches/noise.ctl
if $vnoise > 0
  let value = 1e-6 * $vnoise
  echo "figure integral $&value"
end
alter @iop[acmag] = 0
alter @ion[acmag] = 0
noise v(outp, outn) vrf dec 20 0.1 10k
echo "figure noise $&onoise_total"
.endc
.end
